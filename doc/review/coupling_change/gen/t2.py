#!/usr/bin/env python3
"""Generate one tier-2 (cs_cell) deck in its own run folder and run it.
usage: t2.py NAME proc temp vdd res cap a cin_pF lg_nH [cg_pF]
cs_cell: port in (central line) -> cap_cmim (cin_pF) -> M3 gate; rhigh ~20k from vb to M3 gate;
M3 w=120u*a, cascode w=120u*a, L=0.13u; cascode gate vcas tied to vdd through lg_nH
(0 = ideal tie), optional local decoupling cg_pF from vcas to vss.
M3 bias: constant-gm emulation, gm3 = 18.18 mS * a * 260/rsh.
Port in is driven from the central line DC level (vdd-0.15); out sees 25 ohm to vdd (choke-fed line).
Two AC runs: forward (vin) and output admittance (vout)."""
import sys, os, shutil, subprocess, math
name, proc, temp, vdd, res, cap, a, cinp, lg = sys.argv[1:10]
cg = float(sys.argv[10]) if len(sys.argv) > 10 else 0.0
a = float(a); cinp = float(cinp); lg = float(lg)
rsh = {'res_typ': 260.0, 'res_bcs': 234.0, 'res_wcs': 286.0}[res]
k = 260.0 / rsh
side = math.sqrt(cinp * 1e3 / 1.5)   # um, cap_cmim 1.5 fF/um2
w = 120 * a
ng = max(2, int(round(w / 5)))
d = f'/tmp/review/{name}'
os.makedirs(d, exist_ok=True)
shutil.copy(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/ngspice/.spiceinit', d)
lgline = f"LG vdd vcas {lg}n" if lg > 0 else "RG vdd vcas 1m"
cgline = f"CG vcas 0 {cg}p" if cg > 0 else ""
deck = f"""* {name}: tier-2 cs_cell, {proc} {temp}C vdd={vdd} {res} {cap} a={a} Cin={cinp}pF Lg={lg}nH Cg={cg}pF
.lib cornerMOSlv.lib mos_{proc}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.param vddv={vdd}
VDD vdd 0 {vdd}
VGR gr 0 0.5
VDR dr 0 0.6
XMR dr gr 0 0 sg13_lv_nmos w={w}u l=0.13u ng={ng}
VIN in 0 {{vddv-0.15}} ac 1
XCB in g3 cap_cmim w={side:.2f}u l={side:.2f}u
XRB vb g3 0 rhigh w=0.5u l=6.1u
VB vb 0 0.5
XM3 x g3 0 0 sg13_lv_nmos w={w}u l=0.13u ng={ng}
XMC out vcas x 0 sg13_lv_nmos w={w}u l=0.13u ng={ng}
{lgline}
{cgline}
RO out o2 25
VOUT o2 vdd 0 ac 0
.control
set num_threads=1
dc VGR 0.2 1.0 0.001
let gmr=deriv(-i(VDR))
meas dc vbm when gmr={0.0181766*a*k}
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
"""
open(f'{d}/deck.sp', 'w').write(deck)
env = dict(os.environ, PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
r = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=d, env=env, capture_output=True, text=True)
open(f'{d}/out.log', 'w').write(r.stdout + r.stderr)
keys = ('vbm', 'v(', 'i(v', '@n', 'm3margin', 'mcmargin', 'gt_', 'div_', 'cinl_', 'gout', 'f_lo')
for line in (r.stdout + r.stderr).splitlines():
    if line.strip().startswith(keys) or 'rror' in line:
        print(line.strip())
