* cascaded_cell low-frequency transconductance against its small-signal parameters
vdd vdd 0 {vdd}
ib1 vdd r1 55u
xr1 r1 r1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
ib2 vdd r2 25u
xr2 r2 r2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
e1 g1dc 0 r1 0 1
vin g1 g1dc dc 0 ac 1
vout vdd o 0
xcc g1 o r2 vdd 0 cascaded_cell
.control
save all @n.xcc.xm1.nsg13_lv_nmos[gm] @n.xcc.xm1.nsg13_lv_nmos[gds] @n.xcc.xm2.nsg13_lv_nmos[gm]
op
let gm1 = @n.xcc.xm1.nsg13_lv_nmos[gm]
let gds1 = @n.xcc.xm1.nsg13_lv_nmos[gds]
let gm2 = @n.xcc.xm2.nsg13_lv_nmos[gm]
print gm1 gds1 gm2
ac lin 1 100e6 100e6
let gmt = abs(i(vout))
let gain1 = abs(v(xcc.x))
let couple = abs(v(xcc.g2) / v(xcc.x))
print gmt gain1 couple
.endc
.end
