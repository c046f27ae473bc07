* r02: Cgg and Cdd of M1 (200u), M2 (60u), M3 (120u) at their bias, tt 27C, 1 GHz
.lib cornerMOSlv.lib mos_tt
* gate-driven copies (drain AC grounded)
VG1 g1 0 0.49994 ac 1
VD1 d1 0 0.9
XM1 d1 g1 0 0 sg13_lv_nmos w=200u l=0.13u ng=40
VG2 g2 0 0.51803 ac 1
VD2 d2 0 0.9
XM2 d2 g2 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
VG3 g3 0 0.5333 ac 1
VD3 d3 0 0.6
XM3 d3 g3 0 0 sg13_lv_nmos w=120u l=0.13u ng=24
* drain-driven copy of M1 (gate AC grounded)
VG1b g1b 0 0.49994
VD1b d1b 0 0.9 ac 1
XM1b d1b g1b 0 0 sg13_lv_nmos w=200u l=0.13u ng=40
.control
set num_threads=1
op
show all > opshow.txt
ac lin 1 1e9 1e9
let w=2*pi*1e9
let cgg1=-imag(i(VG1))/w
let cgg2=-imag(i(VG2))/w
let cgg3=-imag(i(VG3))/w
let cdd1=-imag(i(VD1b))/w
let cgd1=imag(i(VD1))/w
let cgd1miller=-imag(i(VG1b))/w
print cgd1miller
let cgd2=imag(i(VD2))/w
let cgd3=imag(i(VD3))/w
print cgg1 cgg2 cgg3 cdd1 cgd1 cgd2 cgd3
.endc
.end
