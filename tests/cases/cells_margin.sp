* saturation margins of both gain cells at one corner, outputs held at vdd
.temp {temp}
vdd vdd 0 {vdd}
ib1 vdd r1 55u
xr1 r1 r1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
ib2 vdd r2 25u
xr2 r2 r2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
ib3 vdd r3 72u
xr3 r3 r3 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
xcc r1 vdd r2 vdd 0 cascaded_cell
vin2 g2 0 dc 0.6
xcs g2 vdd r3 vdd 0 cs_cell
.control
save all @n.xcc.xm1.nsg13_lv_nmos[vds] @n.xcc.xm1.nsg13_lv_nmos[vdss] @n.xcc.xm2.nsg13_lv_nmos[vds] @n.xcc.xm2.nsg13_lv_nmos[vdss]
+ @n.xcs.xm3.nsg13_lv_nmos[vds] @n.xcs.xm3.nsg13_lv_nmos[vdss] @n.xcs.xmc.nsg13_lv_nmos[vds] @n.xcs.xmc.nsg13_lv_nmos[vdss]
op
let margin_m1 = @n.xcc.xm1.nsg13_lv_nmos[vds] - @n.xcc.xm1.nsg13_lv_nmos[vdss]
let margin_m2 = @n.xcc.xm2.nsg13_lv_nmos[vds] - @n.xcc.xm2.nsg13_lv_nmos[vdss]
let margin_m3 = @n.xcs.xm3.nsg13_lv_nmos[vds] - @n.xcs.xm3.nsg13_lv_nmos[vdss]
let margin_mc = @n.xcs.xmc.nsg13_lv_nmos[vds] - @n.xcs.xmc.nsg13_lv_nmos[vdss]
let v_gate2 = v(xcc.g2)
print margin_m1 margin_m2 margin_m3 margin_mc v_gate2
.endc
.end
