* r08_t2sp_tt_a1.33_lg0.5: cs_cell S-parameters, tt 27C vdd=1.2 a=1.3333 Lg=0.5nH Cg=0.0pF Rfeed=0.0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vddv=1.2
VDD vdd 0 1.2
VGR gr 0 0.5
VDR dr 0 0.6
XMR dr gr 0 0 sg13_lv_nmos w=159.99599999999998u l=0.13u ng=32
VIN in 0 dc {vddv-0.15} portnum 1 z0 50
XCB in g3 cap_cmim w=36.51u l=36.51u
XRB vb g3 0 rhigh w=0.5u l=6.1u
VB vb 0 0.5
XM3 x g3 0 0 sg13_lv_nmos w=159.99599999999998u l=0.13u ng=32
XMC out vcas x 0 sg13_lv_nmos w=159.99599999999998u l=0.13u ng=32
LG vdd t1 0.5n
RT t1 vcas 1m
VOUT out vdd dc 0 portnum 2 z0 50
.control
set num_threads=1
dc VGR 0.2 1.0 0.001
let gmr=deriv(-i(VDR))
meas dc vbm when gmr=0.02423486078
set vbval=$&vbm
alter VB dc = $vbval
op
print v(vcas) v(x) v(out) @n.xm3.nsg13_lv_nmos[ids]
sp dec 40 1e8 30e9
let dl=S_1_1*S_2_2-S_1_2*S_2_1
let kk=(1-mag(S_1_1)^2-mag(S_2_2)^2+mag(dl)^2)/(2*mag(S_1_2*S_2_1))
let md=mag(dl)
let s22db=db(S_2_2)
let s21db=db(S_2_1)
meas sp k_min min kk
meas sp delta_max max md
meas sp s22_max max s22db
meas sp s21_4g find s21db at=4e9
.endc
.end
