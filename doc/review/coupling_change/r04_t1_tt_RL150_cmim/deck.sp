* r04_t1_tt_RL150_cmim: tier-1 cascaded_cell, tt 27C vdd=1.2 res_typ cap_typ RL=150 variant=cmim cbp=0.0fF
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vddv=1.2
VDD vdd 0 1.2
* replicas for the constant-gm bias emulation
VGR1 gr1 0 0.5
VDR1 dr1 0 0.9
XMR1 dr1 gr1 0 0 sg13_lv_nmos w=200u l=0.13u ng=40
VGR2 gr2 0 0.5
VDR2 dr2 0 0.9
XMR2 dr2 gr2 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
* the cell
VIN g1 0 0.5 ac 1
XM1 d1 g1 0 0 sg13_lv_nmos w=200u l=0.13u ng=40
XRL vdd d1 0 rppd w=4u l=2.0385u
XCc d1 g2 cap_cmim w=25.8u l=25.8u
XRb vb2 g2 0 rhigh w=0.5u l=6.1u
Cbp d1 0 0.0f
VB2 vb2 0 0.5
XM2 d2 g2 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
RCL d2 cl 25
VCL cl 0 {vddv-0.15}
.control
set num_threads=1
set wr_singlescale
dc VGR1 0.2 1.0 0.001
let gmr1=deriv(-i(VDR1))
meas dc vg1 when gmr1=0.0255558
set vg1val=$&vg1
dc VGR2 0.2 1.0 0.001
let gmr2=deriv(-i(VDR2))
meas dc vb2v when gmr2=0.0089434
set vb2val=$&vb2v
alter VIN dc = $vg1val
alter VB2 dc = $vb2val
op
print v(g1) v(d1) v(g2) v(d2) i(VCL) i(VDD)
print @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[vdss] @n.xm1.nsg13_lv_nmos[vds] @n.xm1.nsg13_lv_nmos[gm]
print @n.xm2.nsg13_lv_nmos[ids] @n.xm2.nsg13_lv_nmos[vdss] @n.xm2.nsg13_lv_nmos[vds] @n.xm2.nsg13_lv_nmos[gm]
let m1margin=@n.xm1.nsg13_lv_nmos[vds]-@n.xm1.nsg13_lv_nmos[vdss]
let m2margin=@n.xm2.nsg13_lv_nmos[vds]-@n.xm2.nsg13_lv_nmos[vdss]
let rl=(v(vdd)-v(d1))/@n.xm1.nsg13_lv_nmos[ids]
print m1margin m2margin rl
ac dec 40 1e6 30e9
let gtr=mag(i(VCL))
let gtdb=db(gtr)
let yin=-i(VIN)
let cin=imag(yin)/(2*pi*frequency)
let gin=real(yin)
let av1=mag(v(d1))
let divr=mag(v(g2)/v(d1))
meas ac gt_max max gtr
meas ac gt_1g find gtr at=1e9
meas ac gt_4g find gtr at=4e9
meas ac gt_8g find gtr at=8e9
meas ac av1_1g find av1 at=1e9
meas ac div_1g find divr at=1e9
meas ac div_8g find divr at=8e9
meas ac cin_1g find cin at=1e9
meas ac cin_8g find cin at=8e9
meas ac cin_16g find cin at=16e9
meas ac gin_8g find gin at=8e9
meas ac gin_16g find gin at=16e9
let gtn=gtr/gt_4g
meas ac f_lo when gtn=0.7079 rise=1
meas ac f_hi when gtn=0.7079 fall=last
wrdata ac.txt gtdb cin gin
.endc
.end
