* cell_b, extracted by Magic
.subckt cell_b vdd vss
+ vb
X0 vb vb vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.13u pre_layout=0
X1 vdd vb vss rhigh l=20u w=0.5u b=0
Cw0 vb vss 8.1e-16
.ends cell_b
