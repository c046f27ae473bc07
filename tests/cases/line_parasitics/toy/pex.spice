* extraction with leads of the two-spiral output_line, written by hand for the line parasitics tests
.subckt output_line out_0 out_1 rfout vss
X0 m6_pad# vss cap_cmim l=10u w=10u
XL0 m6_west# m6_east# vss inductor2 w=8e-6 s=2.1e-6 d=150e-6 nr_r=2 cshunt=0
CL0a m6_west# vss 60f
CL0b m6_east# vss 60f
XL1 m6_tap# m6_end# vss inductor2 w=8e-6 s=2.1e-6 d=120e-6 nr_r=3 cshunt=0
CL1a m6_tap# vss 50f
CL1b m6_end# vss 50f
C1 m6_hub# vss 10f
C2 m6_east# vss 5f
C3 m6_west# vss 2f
C4 m6_pad# vss 1f
C5 m6_east# m6_west# 0.3f
C6 m6_tap# m6_east# 0.4f
C7 m6_end# rfout 0.7f
Llead1 m6_west# out_1 10p
Llead2 m6_east# m6_hub# 100p
Llead3 m6_hub# m6_tap# 50p
Llead4 m6_hub# m6_pad# 4p
Llead5 m6_hub# out_0 20p
Llead6 m6_end# rfout 3p
.ends
