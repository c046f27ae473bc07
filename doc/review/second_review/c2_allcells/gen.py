# side check: all three tier-2 currents at once, phased as a forward wave (theta = 2 asin(f/fc) per section)
import math
cfgs=[('A_own_Z_10n_20p',1,112.5,'10n','20p','20p',0),('B_own_Z_10n_20p',0,22.222,'10n','20p','20p',0)]
amps={'a=1,2/3,4/3':(1,2/3,4/3),'a=4/3,2/3,1':(4/3,2/3,1),'equal':(1,1,1)}
body=[]
for n,fwd,rt,lch,cb,ct,chr_ in cfgs:
  for an,a in amps.items():
    for f in (1e9,8e9):
      th=math.degrees(2*math.asin(f/16e9))
      body+=[f'alterparam fwd={fwd}',f'alterparam rt={rt}',f'alterparam lch={lch}',f'alterparam cblk={cb}',f'alterparam cterm={ct}',f'alterparam chrev={chr_}',
             f'alterparam a0={a[0]:.6f}',f'alterparam a1={a[1]:.6f}',f'alterparam a2={a[2]:.6f}',
             f'alterparam p1={-th:.4f}',f'alterparam p2={-2*th:.4f}','reset',f'ac lin 1 {f:g} {f:g}',
             'let pr = mag(i(Vsense))^2*@rterm[resistance]','let pp = mag(v(p))^2/50','let pshare = pr/(pr+pp)',
             f'echo "CFG {n} {an} f={f/1e9:g}GHz"','print pshare','destroy all']
open('deck.sp','w').write('''* case 2 side check: share of power into the reverse termination with all three tier-2 currents phased as a forward wave
.param fwd=1 rt=112.5 rk=1 lch=10n cblk=20p cterm=20p chrev=0 a0=1 a1=1 a2=1 p1=0 p2=0
.include ladder.inc
Vs s 0 dc 0 ac 0
I0 0 n0 dc 0 ac {a0} 0
I1 0 n1 dc 0 ac {a1} {p1}
I2 0 n2 dc 0 ac {a2} {p2}
.control
set noaskquit
'''+'\n'.join(body)+'\nquit\n.endc\n.end\n')
