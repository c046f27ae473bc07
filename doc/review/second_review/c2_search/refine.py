import numpy as np, pickle
from model import s22db
f=np.linspace(1e9,8e9,281)
res=pickle.load(open('res.pkl','rb'))
def worst(x,fwd,at,fix):
    rt,lch,cb=np.exp(x[0]),np.exp(x[1])*1e-9,np.exp(x[2])*1e-12
    ct=np.exp(x[3])*1e-12 if fix is None else fix
    return max(s22db(f,fwd,rt*k,lch,cb,ct,choke_at=at).max() for k in (0.8,1,1.2))
def descend(x,args):
    x=np.array(x,float); fx=worst(x,*args); step=0.2
    while step>2e-3:
        improved=False
        for i in range(4 if args[2] is None else 3):
            for s in (step,-step):
                y=x.copy(); y[i]+=s; fy=worst(y,*args)
                if fy<fx: x,fx,improved=y,fy,True
        if not improved: step/=2
    return fx,x
for fwd in (1,0):
  for at in ('out','rev'):
    for fix in (None,20e-12,1.0):
      cands=[r for r in res if r[1]==fwd and r[2]==at and r[4]<1 and r[5]<1 and (fix is None or r[6]==fix)][:4]
      best=min(descend(np.log([r[3],r[4]*1e9,r[5]*1e12,r[6]*1e12 if r[6]<1 else 1e6]),(fwd,at,fix)) for r in cands)
      fx,x=best; x=np.exp(x)
      print(f"fwd={fwd} choke@{at} Cterm={'free' if fix is None else fix}: worst {fx:6.2f} dB  Rt={x[0]:.1f} Lch={x[1]:.2f}n Cblk={x[2]:.2f}p Cterm={(x[3] if fix is None else fix*1e12):.2f}p", flush=True)
