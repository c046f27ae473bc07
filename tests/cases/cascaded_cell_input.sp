* cascaded_cell input capacitance at 1 GHz, output held at vdd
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
ac lin 1 1e9 1e9
let cin_ff = imag(-i(vin)) / (2 * pi * 1e9) * 1e15
print cin_ff
.endc
.end
