# writes deck.sp with unrolled alterparam runs (ngspice list variables are clumsy)
cfgs=[ # name, fwd, rt, lch, cblk, cterm, chrev
 ('A_claim_best_10n_20p', 1, 107.5, '10n', '6.32p', '19.9p', 0),
 ('A_best_free_cterm',    1, 112.5, '8n',  '4.48p', '1.99p', 0),
 ('B_best_free_cterm',    0, 23.0,  '3.5n','4.48p', '9.98p', 1),
 ('B_best_cterm20p',      0, 24.0,  '4.5n','7.96p', '19.9p', 1),
 ('A_own_Z_10n_5p',       1, 112.5, '10n', '5p',    '20p',   0),
 ('B_own_Z_10n_5p',       0, 22.222,'10n', '5p',    '20p',   0),
]
body=[]
for n,fwd,rt,lch,cb,ct,chr_ in cfgs:
    for k in ('0.8','1','1.2'):
        body+= [f'alterparam fwd={fwd}',f'alterparam rt={rt}',f'alterparam lch={lch}',f'alterparam cblk={cb}',
                f'alterparam cterm={ct}',f'alterparam chrev={chr_}',f'alterparam rk={k}','reset','ac lin 281 1e9 8e9',
                'let mdb = db(v(p)-1)','let g1=mdb[0]','let g2=mdb[40]','let g4=mdb[120]','let g8=mdb[280]','let gmax=vecmax(mdb)',
                f'echo "CFG {n} fwd={fwd} rt={rt} lch={lch} cblk={cb} cterm={ct} chrev={chr_} rk={k}"','print g1 g2 g4 g8 gmax','destroy all']
open('deck.sp','w').write('''* case 2: best-found reverse termination / choke / rfout block, resistor corners 0.8, 1, 1.2
.param fwd=1 rt=112.5 rk=1 lch=10n cblk=20p cterm=20p chrev=0
.include ladder.inc
Vs s 0 dc 0 ac 2
.control
set noaskquit
'''+'\n'.join(body)+'\nquit\n.endc\n.end\n')
