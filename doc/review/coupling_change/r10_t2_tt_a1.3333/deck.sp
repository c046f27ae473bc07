* r10_t2_tt_a1.3333: tier-2 cs_cell, tt 27C vdd=1.2 res_typ cap_typ a=1.3333 Cin=2.0pF Lg=0.0nH Cg=0.0pF
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vddv=1.2
VDD vdd 0 1.2
VGR gr 0 0.5
VDR dr 0 0.6
XMR dr gr 0 0 sg13_lv_nmos w=159.99599999999998u l=0.13u ng=32
VIN in 0 {vddv-0.15} ac 1
XCB in g3 cap_cmim w=36.51u l=36.51u
XRB vb g3 0 rhigh w=0.5u l=6.1u
VB vb 0 0.5
XM3 x g3 0 0 sg13_lv_nmos w=159.99599999999998u l=0.13u ng=32
XMC out vcas x 0 sg13_lv_nmos w=159.99599999999998u l=0.13u ng=32
RG vdd vcas 1m

RO out o2 25
VOUT o2 vdd 0 ac 0
.control
set num_threads=1
dc VGR 0.2 1.0 0.001
let gmr=deriv(-i(VDR))
meas dc vbm when gmr=0.02423486078
set vbval=$&vbm
alter VB dc = $vbval
op
print v(g3) v(x) v(out) v(vcas) i(VOUT)
let m3margin=@n.xm3.nsg13_lv_nmos[vds]-@n.xm3.nsg13_lv_nmos[vdss]
let mcmargin=@n.xmc.nsg13_lv_nmos[vds]-@n.xmc.nsg13_lv_nmos[vdss]
print @n.xm3.nsg13_lv_nmos[ids] @n.xm3.nsg13_lv_nmos[vdss] @n.xm3.nsg13_lv_nmos[vds] @n.xmc.nsg13_lv_nmos[vdss] @n.xmc.nsg13_lv_nmos[vds] @n.xmc.nsg13_lv_nmos[vgs]
print m3margin mcmargin
ac dec 40 1e6 30e9
let gtr=mag(i(VOUT))
let divr=mag(v(g3)/v(in))
let yin=-i(VIN)
let cinl=imag(yin)/(2*pi*frequency)
meas ac gt_1g find gtr at=1e9
meas ac gt_4g find gtr at=4e9
meas ac gt_8g find gtr at=8e9
meas ac div_1g find divr at=1e9
meas ac div_8g find divr at=8e9
meas ac cinl_1g find cinl at=1e9
meas ac cinl_8g find cinl at=8e9
let gtn=gtr/gt_4g
meas ac f_lo when gtn=0.7079 rise=1
alter VIN ac = 0
alter VOUT ac = 1
ac dec 40 1e8 30e9
let yseen=-i(VOUT)
let zcell=1/yseen-25
let ycell=1/zcell
let gout=real(ycell)
let cout=imag(ycell)/(2*pi*frequency)
meas ac cout_8g find cout at=8e9
meas ac gout_min min gout
meas ac gout_1g find gout at=1e9
meas ac gout_8g find gout at=8e9
meas ac gout_20g find gout at=20e9
wrdata yout.txt gout
.endc
.end
