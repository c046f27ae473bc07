# numpy copy of the ngspice ladder in ../c2_variants/deck.sp, used only to search; results re-run in ngspice
import numpy as np
fc=16e9
def zs(fwd):
    return (112.5,75.0,50.0) if fwd else (50/2.25,50/1.5,50.0)
def zin(f,fwd,rt,lch,cblk,cterm,choke_at='out'):
    w=2*np.pi*f
    z0,z1,z2=zs(fwd)
    L=[z/(np.pi*fc) for z in (z0,z1,z2)]; C=[1/(np.pi*fc*z) for z in (z0,z1,z2)]
    par=lambda a,b:a*b/(a+b)
    Z=rt+1/(1j*w*cterm)
    if choke_at=='rev': Z=par(Z,1j*w*lch)
    Z=Z+1j*w*L[0]/2; Z=par(Z,1/(1j*w*C[0]))
    Z=Z+1j*w*(L[0]+L[1])/2; Z=par(Z,1/(1j*w*C[1]))
    Z=Z+1j*w*(L[1]+L[2])/2; Z=par(Z,1/(1j*w*C[2]))
    Z=Z+1j*w*L[2]/2
    if choke_at=='out': Z=par(Z,1j*w*lch)
    return Z+1/(1j*w*cblk)
def s22db(f,*a,**k):
    Z=zin(f,*a,**k); return 20*np.log10(abs((Z-50)/(Z+50)))
f=np.linspace(1e9,8e9,141)
if __name__=='__main__':
    for fwd,rt in ((1,112.5),(0,22.222)):
      for lch in (1,10e-9):
        for cb in (2e-12,5e-12,20e-12,1):
          for ct in (20e-12,1):
            g=s22db(f,fwd,rt,lch,cb,ct)
            print(fwd,lch,cb,ct,' '.join(f"{x:7.2f}" for x in (g[0],g[20],g[60],g[140],g.max())))
