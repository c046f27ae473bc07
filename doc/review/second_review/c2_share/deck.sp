* case 2: share of one tier-2 signal current that ends in the reverse termination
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
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam ia0=1
alterparam ia2=0
reset
ac lin 8 1e9 8e9
let ir = mag(i(Vsense))
let ip = mag(v(p)/50)
let pr = ir*ir*@rterm[resistance]
let pp = ip*ip*50
let pshare = pr/(pr+pp)
let ir1=ir[0]
let ir8=ir[7]
let ip1=ip[0]
let ip8=ip[7]
let ps1=pshare[0]
let ps8=pshare[7]
echo "CFG A_own_Z_10n_20p source=far fwd=1 rt=112.5 lch=10n cblk=20p cterm=20p chrev=0"
print ir1 ir8 ip1 ip8 ps1 ps8
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam ia0=0
alterparam ia2=1
reset
ac lin 8 1e9 8e9
let ir = mag(i(Vsense))
let ip = mag(v(p)/50)
let pr = ir*ir*@rterm[resistance]
let pp = ip*ip*50
let pshare = pr/(pr+pp)
let ir1=ir[0]
let ir8=ir[7]
let ip1=ip[0]
let ip8=ip[7]
let ps1=pshare[0]
let ps8=pshare[7]
echo "CFG A_own_Z_10n_20p source=near fwd=1 rt=112.5 lch=10n cblk=20p cterm=20p chrev=0"
print ir1 ir8 ip1 ip8 ps1 ps8
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam ia0=1
alterparam ia2=0
reset
ac lin 8 1e9 8e9
let ir = mag(i(Vsense))
let ip = mag(v(p)/50)
let pr = ir*ir*@rterm[resistance]
let pp = ip*ip*50
let pshare = pr/(pr+pp)
let ir1=ir[0]
let ir8=ir[7]
let ip1=ip[0]
let ip8=ip[7]
let ps1=pshare[0]
let ps8=pshare[7]
echo "CFG B_own_Z_10n_20p source=far fwd=0 rt=22.222 lch=10n cblk=20p cterm=20p chrev=0"
print ir1 ir8 ip1 ip8 ps1 ps8
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam ia0=0
alterparam ia2=1
reset
ac lin 8 1e9 8e9
let ir = mag(i(Vsense))
let ip = mag(v(p)/50)
let pr = ir*ir*@rterm[resistance]
let pp = ip*ip*50
let pshare = pr/(pr+pp)
let ir1=ir[0]
let ir8=ir[7]
let ip1=ip[0]
let ip8=ip[7]
let ps1=pshare[0]
let ps8=pshare[7]
echo "CFG B_own_Z_10n_20p source=near fwd=0 rt=22.222 lch=10n cblk=20p cterm=20p chrev=0"
print ir1 ir8 ip1 ip8 ps1 ps8
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=8n
alterparam cblk=4.48p
alterparam cterm=1.99p
alterparam chrev=0
alterparam ia0=1
alterparam ia2=0
reset
ac lin 8 1e9 8e9
let ir = mag(i(Vsense))
let ip = mag(v(p)/50)
let pr = ir*ir*@rterm[resistance]
let pp = ip*ip*50
let pshare = pr/(pr+pp)
let ir1=ir[0]
let ir8=ir[7]
let ip1=ip[0]
let ip8=ip[7]
let ps1=pshare[0]
let ps8=pshare[7]
echo "CFG A_best_free_cterm source=far fwd=1 rt=112.5 lch=8n cblk=4.48p cterm=1.99p chrev=0"
print ir1 ir8 ip1 ip8 ps1 ps8
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=8n
alterparam cblk=4.48p
alterparam cterm=1.99p
alterparam chrev=0
alterparam ia0=0
alterparam ia2=1
reset
ac lin 8 1e9 8e9
let ir = mag(i(Vsense))
let ip = mag(v(p)/50)
let pr = ir*ir*@rterm[resistance]
let pp = ip*ip*50
let pshare = pr/(pr+pp)
let ir1=ir[0]
let ir8=ir[7]
let ip1=ip[0]
let ip8=ip[7]
let ps1=pshare[0]
let ps8=pshare[7]
echo "CFG A_best_free_cterm source=near fwd=1 rt=112.5 lch=8n cblk=4.48p cterm=1.99p chrev=0"
print ir1 ir8 ip1 ip8 ps1 ps8
destroy all
alterparam fwd=0
alterparam rt=23.0
alterparam lch=3.5n
alterparam cblk=4.48p
alterparam cterm=9.98p
alterparam chrev=1
alterparam ia0=1
alterparam ia2=0
reset
ac lin 8 1e9 8e9
let ir = mag(i(Vsense))
let ip = mag(v(p)/50)
let pr = ir*ir*@rterm[resistance]
let pp = ip*ip*50
let pshare = pr/(pr+pp)
let ir1=ir[0]
let ir8=ir[7]
let ip1=ip[0]
let ip8=ip[7]
let ps1=pshare[0]
let ps8=pshare[7]
echo "CFG B_best_free_cterm source=far fwd=0 rt=23.0 lch=3.5n cblk=4.48p cterm=9.98p chrev=1"
print ir1 ir8 ip1 ip8 ps1 ps8
destroy all
alterparam fwd=0
alterparam rt=23.0
alterparam lch=3.5n
alterparam cblk=4.48p
alterparam cterm=9.98p
alterparam chrev=1
alterparam ia0=0
alterparam ia2=1
reset
ac lin 8 1e9 8e9
let ir = mag(i(Vsense))
let ip = mag(v(p)/50)
let pr = ir*ir*@rterm[resistance]
let pp = ip*ip*50
let pshare = pr/(pr+pp)
let ir1=ir[0]
let ir8=ir[7]
let ip1=ip[0]
let ip8=ip[7]
let ps1=pshare[0]
let ps8=pshare[7]
echo "CFG B_best_free_cterm source=near fwd=0 rt=23.0 lch=3.5n cblk=4.48p cterm=9.98p chrev=1"
print ir1 ir8 ip1 ip8 ps1 ps8
destroy all
quit
.endc
.end
