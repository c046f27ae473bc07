* gate_line without its vg1 port
.subckt gate_line rfin gate_0 gate_1 gate_2 vss
xgate_l0 rfin gate_2 vss inductor2 w=8e-6 s=2.1e-6 d=96.98e-6 nr_r=2
xgate_l1 gate_2 gate_1 vss inductor2 w=8e-6 s=2.1e-6 d=177.21e-6 nr_r=2
xgate_l2 gate_1 gate_0 vss inductor2 w=8e-6 s=2.1e-6 d=177.21e-6 nr_r=2
.ends
