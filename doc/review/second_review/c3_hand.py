# hand formula for case 3: Zin = 1/(jwC) + jwL + gm*L/C  ->  G = Re(1/Zin); compare with ngspice results
import numpy as np
sim={ # from c3_yin / c3_yin330 result.txt, rfmode=0, G in mS at 1,4,8 GHz
 '190u': dict(gm=25.21e-3,cin=207.1e-15,cgs=107.5e-15,G={0:(0.0009,0.014,0.057),0.1e-9:(0.0135,0.218,0.905),0.2e-9:(0.0261,0.423,1.757),0.5e-9:(0.0637,0.977,3.346)}),
 '300u': dict(gm=29.40e-3,cin=310.8e-15,cgs=160.6e-15,G={0:(0.0013,0.020,0.082),0.1e-9:(0.0226,0.367,1.554),0.2e-9:(0.0439,0.717,3.059),0.5e-9:(0.1073,1.636,5.335)}),
}
fs=np.array([1e9,4e9,8e9])
def G(gm,C,L):
    w=2*np.pi*fs; Z=1/(1j*w*C)+1j*w*L+gm*L/C; return (1/Z).real*1e3
print("claim numbers 24 mS, 330 fF:")
for L in (0.1e-9,0.2e-9,0.5e-9):
    print(f"  L={L*1e9:.1f}n R=gmL/C={24e-3*L/330e-15:5.1f} ohm  G_hand(1,4,8) mS =", np.round(G(24e-3,330e-15,L),4))
for k,d in sim.items():
    print(f"device {k}: gm={d['gm']*1e3:.1f} mS Cin={d['cin']*1e15:.0f} fF Cgs(source side)={d['cgs']*1e15:.0f} fF")
    for L in (0.1e-9,0.2e-9,0.5e-9):
        gs=np.array(d['G'][L]); g0=np.array(d['G'][0])
        gc=G(d['gm'],d['cin'],L); gg=G(d['gm'],d['cgs'],L)
        print(f"  L={L*1e9:.1f}n sim {gs} (minus L=0: {np.round(gs-g0,3)})  hand C=Cin: R={d['gm']*L/d['cin']:.1f} {np.round(gc,4)} ratio8 {gc[2]/(gs[2]-g0[2]):.2f}  hand C=Cgs: R={d['gm']*L/d['cgs']:.1f} {np.round(gg,4)} ratio8 {gg[2]/(gs[2]-g0[2]):.2f}")
        print(f"      loss per cell on 50 ohm line at 8 GHz: sim {20*np.log10(1+gs[2]*1e-3*25):.2f} dB, claim 5 mS {20*np.log10(1+5e-3*25):.2f} dB")
