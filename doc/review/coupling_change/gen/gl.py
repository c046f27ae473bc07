#!/usr/bin/env python3
"""Gate line with three tier-1 cells (changed design), tt 27C 1.2 V, S11 at rfin and gate-voltage loss.
usage: gl.py NAME mode RLbase cadd_fF L_nH
mode: cells = real cascaded cells (M1 200u + RL + 1 pF cap_cmim + rhigh + M2 into 25 ohm)
      m1only = M1 alone with its drain at vdd (no Miller gain, same device)
      ideal = each M1 replaced by a lossless 330 fF capacitor (the plan's budget)
Columns k = 0,1,2 carry a = 1, 2/3, 4/3, so RL_k = RLbase * a_k (rppd, w=4u).
Gate line: rfin port (50 ohm) -> ideal 1 uF block -> L/2 -> n0 -> L -> n1 -> L -> n2 -> L/2 -> nt -> ideal 1 uF -> port 2 (50 ohm), standing for the RL termination.
Every section node gets cadd_fF of extra capacitance (the plan's 'cap_cmim where a section needs more')."""
import sys, os, shutil, subprocess
name, mode, rlb, cadd, L = sys.argv[1:6]
rlb = float(rlb); cadd = float(cadd); L = float(L)
d = f'/tmp/review/{name}'
os.makedirs(d, exist_ok=True)
shutil.copy(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/ngspice/.spiceinit', d)
cells = []
for k, a in enumerate((1.0, 2/3, 4/3)):
    if mode == 'cells':
        lrl = (rlb * a - 17.5) / 65.0
        cells.append(f"""XM1_{k} d1_{k} n{k} 0 0 sg13_lv_nmos w=200u l=0.13u ng=40
XRL_{k} vdd d1_{k} 0 rppd w=4u l={lrl:.4f}u
XCc_{k} d1_{k} g2_{k} cap_cmim w=25.8u l=25.8u
XRb_{k} vb2 g2_{k} 0 rhigh w=0.5u l=6.1u
XM2_{k} d2_{k} g2_{k} 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
RCL_{k} d2_{k} cl 25""")
    elif mode == 'm1only':
        cells.append(f"XM1_{k} vdd n{k} 0 0 sg13_lv_nmos w=200u l=0.13u ng=40")
    else:
        cells.append(f"C1_{k} n{k} 0 330f")
    if cadd > 0:
        cells.append(f"Cadd_{k} n{k} 0 {cadd}f")
deck = f"""* {name}: gate line + 3 tier-1 cells, mode={mode} RLbase={rlb} cadd={cadd}fF L={L}nH, tt 27C 1.2V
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
L0 in n0 {L/2}n
L1 n0 n1 {L}n
L2 n1 n2 {L}n
L3 n2 nt {L/2}n
CT nt ct 1u
VP2 ct 0 dc 0 portnum 2 z0 50
{chr(10).join(cells)}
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
"""
open(f'{d}/deck.sp', 'w').write(deck)
env = dict(os.environ, PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
r = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=d, env=env, capture_output=True, text=True)
open(f'{d}/out.log', 'w').write(r.stdout + r.stderr)
for line in (r.stdout + r.stderr).splitlines():
    if line.strip().startswith(('v(', 's11_max', 'g0_', 'g1_', 'g2_', 'pin_')) or 'rror' in line:
        print(line.strip())
