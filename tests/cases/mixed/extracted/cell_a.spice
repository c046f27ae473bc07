* cell_a, extracted by Magic
.subckt cell_a in out vb vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X2 vdd out vss rppd l=1.2u w=4u b=0
Cw0 in out 1.2e-16
Cw1 out vss 3.4e-15
.ends cell_a
