# dense broadcast grid of worst |S22| (1-8 GHz, Rt x 0.8/1/1.2); same ladder as model.py
import numpy as np
from model import zin
f=np.linspace(1e9,8e9,141)
def run(fwd,at,rts,lchs,cbs,cts):
    R=rts[:,None,None,None,None]; L=lchs[None,:,None,None,None]; CB=cbs[None,None,:,None,None]; CT=cts[None,None,None,:,None]
    W=None
    for k in (0.8,1.0,1.2):
        Z=zin(f[None,None,None,None,:],fwd,R*k,L,CB,CT,choke_at=at)
        g=20*np.log10(abs((Z-50)/(Z+50))).max(-1)
        W=g if W is None else np.maximum(W,g)
    return W
for fwd,at,rts in ((1,'out',np.linspace(70,160,37)),(1,'rev',np.linspace(70,160,37)),(0,'out',np.linspace(14,40,27)),(0,'rev',np.linspace(14,40,27))):
    lchs=np.r_[np.linspace(3e-9,20e-9,35),30e-9,60e-9,1.0]
    cbs=np.r_[np.geomspace(1e-12,40e-12,33),1.0]
    cts=np.r_[np.geomspace(0.5e-12,50e-12,21),1.0]
    W=run(fwd,at,rts,lchs,cbs,cts)
    i=np.unravel_index(W.argmin(),W.shape)
    print(f"fwd={fwd} choke@{at}: best worst {W[i]:.2f} dB at Rt={rts[i[0]]:.1f} Lch={lchs[i[1]]*1e9:.2f}n Cblk={cbs[i[2]]*1e12:.2f}p Cterm={cts[i[3]]*1e12:.2f}p")
    for ctmin,lab in ((10e-12,'Cterm>=10p'),(19e-12,'Cterm>=20p')):
        m=np.where((cts>=ctmin)[None,None,None,:],W,99); j=np.unravel_index(m.argmin(),m.shape)
        print(f"    {lab}: {m[j]:.2f} dB at Rt={rts[j[0]]:.1f} Lch={lchs[j[1]]*1e9:.2f}n Cblk={cbs[j[2]]*1e12:.2f}p Cterm={cts[j[3]]*1e12:.2f}p")
    m=np.where((lchs<=10.01e-9)[None,:,None,None],W,99); j=np.unravel_index(m.argmin(),m.shape)
    print(f"    Lch<=10n: {m[j]:.2f} dB at Rt={rts[j[0]]:.1f} Lch={lchs[j[1]]*1e9:.2f}n Cblk={cbs[j[2]]*1e12:.2f}p Cterm={cts[j[3]]*1e12:.2f}p")
    np.save(f'W_{fwd}_{at}.npy',W)
