# writes deck.sp: one unit AC current source (a tier-2 drain) at n0 (far/reverse end) or n2 (near end); port terminated in 50 ohm
cfgs=[ # name, fwd, rt, lch, cblk, cterm, chrev
 ('A_own_Z_10n_20p',   1, 112.5, '10n', '20p',   '20p',   0),
 ('B_own_Z_10n_20p',   0, 22.222,'10n', '20p',   '20p',   0),
 ('A_best_free_cterm', 1, 112.5, '8n',  '4.48p', '1.99p', 0),
 ('B_best_free_cterm', 0, 23.0,  '3.5n','4.48p', '9.98p', 1),
]
body=[]
for n,fwd,rt,lch,cb,ct,chr_ in cfgs:
    for node,(a0,a2) in (('far',(1,0)),('near',(0,1))):
        body+=[f'alterparam fwd={fwd}',f'alterparam rt={rt}',f'alterparam lch={lch}',f'alterparam cblk={cb}',
               f'alterparam cterm={ct}',f'alterparam chrev={chr_}',f'alterparam ia0={a0}',f'alterparam ia2={a2}','reset',
               'ac lin 8 1e9 8e9',
               'let ir = mag((v(rt)-v(tb))/rtv)' if False else 'let ir = mag(i(Vsense))',
               'let ip = mag(v(p)/50)',
               'let pr = ir*ir*@rterm[resistance]','let pp = ip*ip*50','let pshare = pr/(pr+pp)',
               'let ir1=ir[0]','let ir8=ir[7]','let ip1=ip[0]','let ip8=ip[7]','let ps1=pshare[0]','let ps8=pshare[7]',
               f'echo "CFG {n} source={node} fwd={fwd} rt={rt} lch={lch} cblk={cb} cterm={ct} chrev={chr_}"',
               'print ir1 ir8 ip1 ip8 ps1 ps8','destroy all']
deck='''* case 2: share of one tier-2 signal current that ends in the reverse termination
.param fwd=1 rt=112.5 rk=1 lch=10n cblk=20p cterm=20p chrev=0 ia0=1 ia2=0
.include ladder.inc
* port held at AC ground through its 50 ohm
Vs s 0 dc 0 ac 0
* ammeter in series with the termination (between Rterm and its DC block)
* tier-2 drain currents, unit AC
I0 0 n0 dc 0 ac {ia0}
I2 0 n2 dc 0 ac {ia2}
.control
set noaskquit
'''+'\n'.join(body)+'\nquit\n.endc\n.end\n'
open('deck.sp','w').write(deck)
