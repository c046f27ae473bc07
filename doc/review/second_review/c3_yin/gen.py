# writes deck.sp: gate input admittance of one sg13_lv_nmos with Ls in its source return
# usage: python3 gen.py W NG VGS
import sys
W,NG,VGS=sys.argv[1],int(sys.argv[2]),sys.argv[3]
body=[]
for rf in (0,1):
  for ls in ('1e-18','0.1n','0.2n','0.5n'):
    body+=[f'alterparam ls={ls}',f'alterparam rfm={rf}','reset','op','let idd = -i(Vd)','print idd',
           'ac lin 8 1e9 8e9',
           'let y = -i(Vg)','let yr=real(y)','let yi=imag(y)','let g1=yr[0]','let g4=yr[3]','let g8=yr[7]',
           'let cin1 = yi[0]/(2*pi*1e9)','let cin8 = yi[7]/(2*pi*8e9)',
           # source-terminal current (into the source node from the device, through Vss) at 1 GHz: Re ~ gm, Im/w ~ Cgs
           'let is = i(Vss)','let gms1 = real(is)[0]','let cgs1 = imag(is)[0]/(2*pi*1e9)',
           'let idac = -i(Vd)','let cgd1 = -imag(idac)[0]/(2*pi*1e9)',
           f'echo "RUN rfmode={rf} ls={ls}"','print g1 g4 g8 cin1 cin8 gms1 cgs1 cgd1','destroy all']
open('deck.sp','w').write(f'''* case 3: Re(Yin) and Cin of sg13_lv_nmos L=0.13u W={W} ng={NG}, VGS={VGS}, VDS=1.0, Ls in source return
.param ls=1e-18 rfm=0
.lib cornerMOSlv.lib mos_tt
Vd d 0 dc 1.0
Vg g 0 dc {VGS} ac 1
xm1 d g s 0 sg13_lv_nmos w={W} l=0.13u ng={NG} rfmode={{rfm}}
* source return: ammeter then Ls to ground; bulk tied to ground
Vss s s1 dc 0
Ls s1 0 {{ls}}
.control
set noaskquit
op
print @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gmb] @n.xm1.nsg13_lv_nmos[gds]
'''+'\n'.join(body)+'\nquit\n.endc\n.end\n')
