* r15: fix check - M1 (200u) with a common-gate device (100u, gate at vdd) under RL = 107 ohm, tt 27C, 1.08 and 1.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vddv=1.08
VDD vdd 0 {vddv}
VIN g1 0 0.49993 ac 1
XM1 x g1 0 0 sg13_lv_nmos w=200u l=0.13u ng=40
XMC d1 vdd x 0 sg13_lv_nmos w=100u l=0.13u ng=20
XRL vdd d1 0 rppd w=4u l=1.3723u
XCc d1 g2 cap_cmim w=25.8u l=25.8u
XRb vb2 g2 0 rhigh w=0.5u l=6.1u
VB2 vb2 0 0.51802
XM2 d2 g2 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
RCL d2 cl 25
VCL cl 0 {vddv-0.15}
.control
set num_threads=1
op
print v(x) v(d1) @n.xm1.nsg13_lv_nmos[ids]
let m1margin=@n.xm1.nsg13_lv_nmos[vds]-@n.xm1.nsg13_lv_nmos[vdss]
let mcmargin=@n.xmc.nsg13_lv_nmos[vds]-@n.xmc.nsg13_lv_nmos[vdss]
print m1margin mcmargin
ac dec 40 1e8 30e9
let gtr=mag(i(VCL))
let yin=-i(VIN)
let cin=imag(yin)/(2*pi*frequency)
let gin=real(yin)
meas ac gt_1g find gtr at=1e9
meas ac gt_8g find gtr at=8e9
meas ac cin_1g find cin at=1e9
meas ac gin_8g find gin at=8e9
.endc
.end
