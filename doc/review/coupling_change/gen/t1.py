#!/usr/bin/env python3
"""Generate one tier-1 (cascaded_cell) deck in its own run folder and run it.
usage: t1.py NAME proc temp vdd res cap RL variant [cbp_fF]
variant: cmim  = changed design (1 pF cap_cmim + 20k rhigh feed from vb2)
         ideal = M2 gate AC-coupled by an ideal 1 uF cap (no parasitics, no divider)
RL is the typical-corner value; rppd w=4u, l from R = 65*l + 17.5 at typ.
Bias: constant-gm emulation. M1 gate (gate line) set where gm1 = 25.56 mS * 260/rsh,
M2 gate (vb2) set where gm2 = 8.94 mS * 260/rsh (the bias cell's rppd tracks the loads).
M2 drain goes to the central line, modelled as 25 ohm to (vdd - 0.15 V)."""
import sys, os, shutil, subprocess
name, proc, temp, vdd, res, cap, RL, var = sys.argv[1:9]
cbp = float(sys.argv[9]) if len(sys.argv) > 9 else 0.0
rsh = {'res_typ': 260.0, 'res_bcs': 234.0, 'res_wcs': 286.0}[res]
k = 260.0 / rsh
lrl = (float(RL) - 17.5) / 65.0
d = f'/tmp/review/{name}'
os.makedirs(d, exist_ok=True)
shutil.copy(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/ngspice/.spiceinit', d)
coup = {
 'cmim': f"""XCc d1 g2 cap_cmim w=25.8u l=25.8u
XRb vb2 g2 0 rhigh w=0.5u l=6.1u
Cbp d1 0 {cbp}f""",
 'ideal': """Cc d1 g2 1u
Rb vb2 g2 1e9""",
}[var]
deck = f"""* {name}: tier-1 cascaded_cell, {proc} {temp}C vdd={vdd} {res} {cap} RL={RL} variant={var} cbp={cbp}fF
.lib cornerMOSlv.lib mos_{proc}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.param vddv={vdd}
VDD vdd 0 {vdd}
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
XRL vdd d1 0 rppd w=4u l={lrl:.4f}u
{coup}
VB2 vb2 0 0.5
XM2 d2 g2 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
RCL d2 cl 25
VCL cl 0 {{vddv-0.15}}
.control
set num_threads=1
set wr_singlescale
dc VGR1 0.2 1.0 0.001
let gmr1=deriv(-i(VDR1))
meas dc vg1 when gmr1={0.0255558*k}
set vg1val=$&vg1
dc VGR2 0.2 1.0 0.001
let gmr2=deriv(-i(VDR2))
meas dc vb2v when gmr2={0.0089434*k}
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
"""
open(f'{d}/deck.sp', 'w').write(deck)
env = dict(os.environ, PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
r = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=d, env=env, capture_output=True, text=True)
open(f'{d}/out.log', 'w').write(r.stdout + r.stderr)
keys = ('vg1', 'vb2v', 'v(', 'i(v', '@n', 'm1margin', 'm2margin', 'rl ', 'gt_', 'av1', 'div_', 'cin_', 'gin_', 'f_lo', 'f_hi', 'error', 'Error')
for line in (r.stdout + r.stderr).splitlines():
    if line.strip().startswith(keys) or 'rror' in line:
        print(line.strip())
