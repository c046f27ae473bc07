* cs_cell output conductance with inductance in the cascode gate supply
vdd vdd 0 {vdd}
ib3 vdd r3 72u
xr3 r3 r3 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
lcas vdd vc {lcas}
vout o 0 dc {vdd} ac 1
rin in 0 25
xcs in o r3 vc 0 cs_cell
.control
ac dec 40 0.1e9 30e9
let gout = real(-i(vout) / v(o))
meas ac gout_min_s min gout
.endc
.end
