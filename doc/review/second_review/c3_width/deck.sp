* case 3 step 1: ID and gm/ID of sg13_lv_nmos, w=10u ng=5 l=0.13u, VDS=1.0 V, to pick width
.lib cornerMOSlv.lib mos_tt
Vd d 0 dc 1.0
Vg g 0 dc 0.5
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
.control
set noaskquit
dc Vg 0.35 0.65 0.025
let id = -i(Vd)
let gm = deriv(id)
let gmid = gm/id
print id gm
print gmid
quit
.endc
.end
