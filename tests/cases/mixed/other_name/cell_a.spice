* cell_x, extracted by Magic, in the file of cell_a
.subckt cell_x in out vb vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
.ends cell_x
