#!/usr/bin/env python3
"""Two-port S parameters and Stern K / |delta| of one cs_cell (a given), 0.1 to 30 GHz, 50 ohm ports.
usage: t2sp.py NAME proc temp vdd a lg_nH [cg_pF] [rfeed_ohm]
vcas is tied to vdd through lg_nH (0 = ideal). Optional local decap cg_pF from vcas to vss;
optional rfeed: vcas fed from vdd through rfeed (ideal R) in series with lg (fix variant).
Port 1 at in (central-line DC level vdd-0.15), port 2 at out referred to vdd."""
import sys, os, shutil, subprocess
name, proc, temp, vdd, a, lg = sys.argv[1:7]
cg = float(sys.argv[7]) if len(sys.argv) > 7 else 0.0
rf = float(sys.argv[8]) if len(sys.argv) > 8 else 0.0
a = float(a); lg = float(lg)
w = 120 * a; ng = max(2, int(round(w / 5)))
d = f'/tmp/review/{name}'
os.makedirs(d, exist_ok=True)
shutil.copy(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/ngspice/.spiceinit', d)
tie = []
n0 = 'vdd'
if lg > 0:
    tie.append(f"LG {n0} t1 {lg}n"); n0 = 't1'
if rf > 0:
    tie.append(f"RF {n0} t2 {rf}"); n0 = 't2'
tie.append(f"RT {n0} vcas 1m")
if cg > 0:
    tie.append(f"XCG vcas 0 cap_cmim w={(cg*1e3/1.5)**0.5:.2f}u l={(cg*1e3/1.5)**0.5:.2f}u")
tie = "\n".join(tie)
deck = f"""* {name}: cs_cell S-parameters, {proc} {temp}C vdd={vdd} a={a} Lg={lg}nH Cg={cg}pF Rfeed={rf}
.lib cornerMOSlv.lib mos_{proc}
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp {temp}
.param vddv={vdd}
VDD vdd 0 {vdd}
VGR gr 0 0.5
VDR dr 0 0.6
XMR dr gr 0 0 sg13_lv_nmos w={w}u l=0.13u ng={ng}
VIN in 0 dc {{vddv-0.15}} portnum 1 z0 50
XCB in g3 cap_cmim w=36.51u l=36.51u
XRB vb g3 0 rhigh w=0.5u l=6.1u
VB vb 0 0.5
XM3 x g3 0 0 sg13_lv_nmos w={w}u l=0.13u ng={ng}
XMC out vcas x 0 sg13_lv_nmos w={w}u l=0.13u ng={ng}
{tie}
VOUT out vdd dc 0 portnum 2 z0 50
.control
set num_threads=1
dc VGR 0.2 1.0 0.001
let gmr=deriv(-i(VDR))
meas dc vbm when gmr={0.0181766*a}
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
"""
open(f'{d}/deck.sp', 'w').write(deck)
env = dict(os.environ, PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
r = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=d, env=env, capture_output=True, text=True)
open(f'{d}/out.log', 'w').write(r.stdout + r.stderr)
for line in (r.stdout + r.stderr).splitlines():
    if line.strip().startswith(('v(', '@n', 'k_min', 'delta_max', 's22_max', 's21_4g')) or 'rror' in line:
        print(line.strip())
