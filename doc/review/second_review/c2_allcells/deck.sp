* case 2 side check: share of power into the reverse termination with all three tier-2 currents phased as a forward wave
.param fwd=1 rt=112.5 rk=1 lch=10n cblk=20p cterm=20p chrev=0 a0=1 a1=1 a2=1 p1=0 p2=0
.include ladder.inc
Vs s 0 dc 0 ac 0
I0 0 n0 dc 0 ac {a0} 0
I1 0 n1 dc 0 ac {a1} {p1}
I2 0 n2 dc 0 ac {a2} {p2}
.control
set noaskquit
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.000000
alterparam a1=0.666667
alterparam a2=1.333333
alterparam p1=-7.1666
alterparam p2=-14.3333
reset
ac lin 1 1e+09 1e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG A_own_Z_10n_20p a=1,2/3,4/3 f=1GHz"
print pshare
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.000000
alterparam a1=0.666667
alterparam a2=1.333333
alterparam p1=-60.0000
alterparam p2=-120.0000
reset
ac lin 1 8e+09 8e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG A_own_Z_10n_20p a=1,2/3,4/3 f=8GHz"
print pshare
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.333333
alterparam a1=0.666667
alterparam a2=1.000000
alterparam p1=-7.1666
alterparam p2=-14.3333
reset
ac lin 1 1e+09 1e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG A_own_Z_10n_20p a=4/3,2/3,1 f=1GHz"
print pshare
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.333333
alterparam a1=0.666667
alterparam a2=1.000000
alterparam p1=-60.0000
alterparam p2=-120.0000
reset
ac lin 1 8e+09 8e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG A_own_Z_10n_20p a=4/3,2/3,1 f=8GHz"
print pshare
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.000000
alterparam a1=1.000000
alterparam a2=1.000000
alterparam p1=-7.1666
alterparam p2=-14.3333
reset
ac lin 1 1e+09 1e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG A_own_Z_10n_20p equal f=1GHz"
print pshare
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.000000
alterparam a1=1.000000
alterparam a2=1.000000
alterparam p1=-60.0000
alterparam p2=-120.0000
reset
ac lin 1 8e+09 8e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG A_own_Z_10n_20p equal f=8GHz"
print pshare
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.000000
alterparam a1=0.666667
alterparam a2=1.333333
alterparam p1=-7.1666
alterparam p2=-14.3333
reset
ac lin 1 1e+09 1e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG B_own_Z_10n_20p a=1,2/3,4/3 f=1GHz"
print pshare
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.000000
alterparam a1=0.666667
alterparam a2=1.333333
alterparam p1=-60.0000
alterparam p2=-120.0000
reset
ac lin 1 8e+09 8e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG B_own_Z_10n_20p a=1,2/3,4/3 f=8GHz"
print pshare
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.333333
alterparam a1=0.666667
alterparam a2=1.000000
alterparam p1=-7.1666
alterparam p2=-14.3333
reset
ac lin 1 1e+09 1e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG B_own_Z_10n_20p a=4/3,2/3,1 f=1GHz"
print pshare
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.333333
alterparam a1=0.666667
alterparam a2=1.000000
alterparam p1=-60.0000
alterparam p2=-120.0000
reset
ac lin 1 8e+09 8e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG B_own_Z_10n_20p a=4/3,2/3,1 f=8GHz"
print pshare
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.000000
alterparam a1=1.000000
alterparam a2=1.000000
alterparam p1=-7.1666
alterparam p2=-14.3333
reset
ac lin 1 1e+09 1e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG B_own_Z_10n_20p equal f=1GHz"
print pshare
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=20p
alterparam cterm=20p
alterparam chrev=0
alterparam a0=1.000000
alterparam a1=1.000000
alterparam a2=1.000000
alterparam p1=-60.0000
alterparam p2=-120.0000
reset
ac lin 1 8e+09 8e+09
let pr = mag(i(Vsense))^2*@rterm[resistance]
let pp = mag(v(p))^2/50
let pshare = pr/(pr+pp)
echo "CFG B_own_Z_10n_20p equal f=8GHz"
print pshare
destroy all
quit
.endc
.end
