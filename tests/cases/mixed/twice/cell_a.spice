* cell_a written twice
.subckt cell_a in out vb vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
.ends cell_a
.subckt cell_a in out vb vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
.ends cell_a
