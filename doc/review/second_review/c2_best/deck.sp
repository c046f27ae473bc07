* case 2: best-found reverse termination / choke / rfout block, resistor corners 0.8, 1, 1.2
.param fwd=1 rt=112.5 rk=1 lch=10n cblk=20p cterm=20p chrev=0
.include ladder.inc
Vs s 0 dc 0 ac 2
.control
set noaskquit
alterparam fwd=1
alterparam rt=107.5
alterparam lch=10n
alterparam cblk=6.32p
alterparam cterm=19.9p
alterparam chrev=0
alterparam rk=0.8
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG A_claim_best_10n_20p fwd=1 rt=107.5 lch=10n cblk=6.32p cterm=19.9p chrev=0 rk=0.8"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=1
alterparam rt=107.5
alterparam lch=10n
alterparam cblk=6.32p
alterparam cterm=19.9p
alterparam chrev=0
alterparam rk=1
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG A_claim_best_10n_20p fwd=1 rt=107.5 lch=10n cblk=6.32p cterm=19.9p chrev=0 rk=1"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=1
alterparam rt=107.5
alterparam lch=10n
alterparam cblk=6.32p
alterparam cterm=19.9p
alterparam chrev=0
alterparam rk=1.2
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG A_claim_best_10n_20p fwd=1 rt=107.5 lch=10n cblk=6.32p cterm=19.9p chrev=0 rk=1.2"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=8n
alterparam cblk=4.48p
alterparam cterm=1.99p
alterparam chrev=0
alterparam rk=0.8
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG A_best_free_cterm fwd=1 rt=112.5 lch=8n cblk=4.48p cterm=1.99p chrev=0 rk=0.8"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=8n
alterparam cblk=4.48p
alterparam cterm=1.99p
alterparam chrev=0
alterparam rk=1
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG A_best_free_cterm fwd=1 rt=112.5 lch=8n cblk=4.48p cterm=1.99p chrev=0 rk=1"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=8n
alterparam cblk=4.48p
alterparam cterm=1.99p
alterparam chrev=0
alterparam rk=1.2
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG A_best_free_cterm fwd=1 rt=112.5 lch=8n cblk=4.48p cterm=1.99p chrev=0 rk=1.2"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=0
alterparam rt=23.0
alterparam lch=3.5n
alterparam cblk=4.48p
alterparam cterm=9.98p
alterparam chrev=1
alterparam rk=0.8
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG B_best_free_cterm fwd=0 rt=23.0 lch=3.5n cblk=4.48p cterm=9.98p chrev=1 rk=0.8"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=0
alterparam rt=23.0
alterparam lch=3.5n
alterparam cblk=4.48p
alterparam cterm=9.98p
alterparam chrev=1
alterparam rk=1
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG B_best_free_cterm fwd=0 rt=23.0 lch=3.5n cblk=4.48p cterm=9.98p chrev=1 rk=1"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=0
alterparam rt=23.0
alterparam lch=3.5n
alterparam cblk=4.48p
alterparam cterm=9.98p
alterparam chrev=1
alterparam rk=1.2
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG B_best_free_cterm fwd=0 rt=23.0 lch=3.5n cblk=4.48p cterm=9.98p chrev=1 rk=1.2"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=0
alterparam rt=24.0
alterparam lch=4.5n
alterparam cblk=7.96p
alterparam cterm=19.9p
alterparam chrev=1
alterparam rk=0.8
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG B_best_cterm20p fwd=0 rt=24.0 lch=4.5n cblk=7.96p cterm=19.9p chrev=1 rk=0.8"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=0
alterparam rt=24.0
alterparam lch=4.5n
alterparam cblk=7.96p
alterparam cterm=19.9p
alterparam chrev=1
alterparam rk=1
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG B_best_cterm20p fwd=0 rt=24.0 lch=4.5n cblk=7.96p cterm=19.9p chrev=1 rk=1"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=0
alterparam rt=24.0
alterparam lch=4.5n
alterparam cblk=7.96p
alterparam cterm=19.9p
alterparam chrev=1
alterparam rk=1.2
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG B_best_cterm20p fwd=0 rt=24.0 lch=4.5n cblk=7.96p cterm=19.9p chrev=1 rk=1.2"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=5p
alterparam cterm=20p
alterparam chrev=0
alterparam rk=0.8
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG A_own_Z_10n_5p fwd=1 rt=112.5 lch=10n cblk=5p cterm=20p chrev=0 rk=0.8"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=5p
alterparam cterm=20p
alterparam chrev=0
alterparam rk=1
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG A_own_Z_10n_5p fwd=1 rt=112.5 lch=10n cblk=5p cterm=20p chrev=0 rk=1"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=1
alterparam rt=112.5
alterparam lch=10n
alterparam cblk=5p
alterparam cterm=20p
alterparam chrev=0
alterparam rk=1.2
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG A_own_Z_10n_5p fwd=1 rt=112.5 lch=10n cblk=5p cterm=20p chrev=0 rk=1.2"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=5p
alterparam cterm=20p
alterparam chrev=0
alterparam rk=0.8
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG B_own_Z_10n_5p fwd=0 rt=22.222 lch=10n cblk=5p cterm=20p chrev=0 rk=0.8"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=5p
alterparam cterm=20p
alterparam chrev=0
alterparam rk=1
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG B_own_Z_10n_5p fwd=0 rt=22.222 lch=10n cblk=5p cterm=20p chrev=0 rk=1"
print g1 g2 g4 g8 gmax
destroy all
alterparam fwd=0
alterparam rt=22.222
alterparam lch=10n
alterparam cblk=5p
alterparam cterm=20p
alterparam chrev=0
alterparam rk=1.2
reset
ac lin 281 1e9 8e9
let mdb = db(v(p)-1)
let g1=mdb[0]
let g2=mdb[40]
let g4=mdb[120]
let g8=mdb[280]
let gmax=vecmax(mdb)
echo "CFG B_own_Z_10n_5p fwd=0 rt=22.222 lch=10n cblk=5p cterm=20p chrev=0 rk=1.2"
print g1 g2 g4 g8 gmax
destroy all
quit
.endc
.end
