* r13_gl_cells_RL150_noadd: gate line + 3 tier-1 cells, mode=cells RLbase=150.0 cadd=0.0fF L=0.995nH, tt 27C 1.2V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
VDD vdd 0 1.2
VB2 vb2 0 0.51802
VCL cl 0 1.05
VGL gb 0 0.49993
RGL gb nt 20k
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
CB1 p1 in 1u
L0 in n0 0.4975n
L1 n0 n1 0.995n
L2 n1 n2 0.995n
L3 n2 nt 0.4975n
CT nt ct 1u
VP2 ct 0 dc 0 portnum 2 z0 50
XM1_0 d1_0 n0 0 0 sg13_lv_nmos w=200u l=0.13u ng=40
XRL_0 vdd d1_0 0 rppd w=4u l=2.0385u
XCc_0 d1_0 g2_0 cap_cmim w=25.8u l=25.8u
XRb_0 vb2 g2_0 0 rhigh w=0.5u l=6.1u
XM2_0 d2_0 g2_0 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
RCL_0 d2_0 cl 25
XM1_1 d1_1 n1 0 0 sg13_lv_nmos w=200u l=0.13u ng=40
XRL_1 vdd d1_1 0 rppd w=4u l=1.2692u
XCc_1 d1_1 g2_1 cap_cmim w=25.8u l=25.8u
XRb_1 vb2 g2_1 0 rhigh w=0.5u l=6.1u
XM2_1 d2_1 g2_1 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
RCL_1 d2_1 cl 25
XM1_2 d1_2 n2 0 0 sg13_lv_nmos w=200u l=0.13u ng=40
XRL_2 vdd d1_2 0 rppd w=4u l=2.8077u
XCc_2 d1_2 g2_2 cap_cmim w=25.8u l=25.8u
XRb_2 vb2 g2_2 0 rhigh w=0.5u l=6.1u
XM2_2 d2_2 g2_2 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
RCL_2 d2_2 cl 25
.control
set num_threads=1
op
print v(n0) v(n2) v(nt)
sp lin 141 1e9 8e9
let s11db=db(S_1_1)
meas sp s11_max max s11db
wrdata s11.txt s11db
ac lin 141 1e9 8e9
let g0=mag(v(n0))/0.5
let g1=mag(v(n1))/0.5
let g2=mag(v(n2))/0.5
let pin=mag(v(in))
meas ac pin_1g find pin at=1e9
meas ac g0_1g find g0 at=1e9
meas ac g0_8g find g0 at=8e9
meas ac g1_1g find g1 at=1e9
meas ac g1_8g find g1 at=8e9
meas ac g2_1g find g2 at=1e9
meas ac g2_8g find g2 at=8e9
.endc
.end
