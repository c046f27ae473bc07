* two-spiral output_line schematic, written by hand for the line parasitics tests
.subckt output_line out_0 out_1 rfout vss
Xout_l0 out_1 out_0 vss inductor2 w=8e-6 s=2.1e-6 d=150e-6 nr_r=2 m=1
Xout_l1 out_0 rfout vss inductor2 w=8e-6 s=2.1e-6 d=120e-6 nr_r=3 m=1
Xout_pad0 out_0 vss cap_cmim w=10e-6 l=10e-6 m=1
.ends
