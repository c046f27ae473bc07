import numpy as np, itertools
from model import s22db, f
rts=np.round(np.geomspace(15,200,60),2)
lchs=[5e-9,7.5e-9,10e-9,12.5e-9,15e-9,20e-9,25e-9,30e-9,40e-9,1.0]
cbs=[1e-12,1.5e-12,2e-12,3e-12,4e-12,5e-12,6e-12,7e-12,8e-12,10e-12,12e-12,15e-12,20e-12,30e-12,50e-12,1.0]
cts=[5e-12,10e-12,20e-12,50e-12,1.0]
res=[]
for fwd,at,rt,lch,cb,ct in itertools.product((1,0),('out','rev'),rts,lchs,cbs,cts):
    w=max(s22db(f,fwd,rt*k,lch,cb,ct,choke_at=at).max() for k in (0.8,1.0,1.2))
    res.append((w,fwd,at,rt,lch,cb,ct))
res.sort()
import pickle; pickle.dump(res,open('res.pkl','wb'))
def show(flt,title,n=5):
    print(title)
    for r in [r for r in res if flt(r)][:n]:
        w,fwd,at,rt,lch,cb,ct=r
        print(f"  worst {w:6.2f} dB  fwd={fwd} choke@{at} Rt={rt} Lch={lch*1e9 if lch<1 else 'none'}n Cblk={cb*1e12 if cb<1 else 'ideal'}p Cterm={ct*1e12 if ct<1 else 'ideal'}p")
show(lambda r:True,'overall')
for fwd in (1,0):
  for lmax in (10e-9,15e-9,20e-9,40e-9):
    show(lambda r:r[1]==fwd and r[4]<=lmax and r[5]<1 and r[6]<=20e-12,f'fwd={fwd} Lch<={lmax*1e9}n real block, Cterm<=20p',3)
