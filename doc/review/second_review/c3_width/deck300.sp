* case 3 step 1b: VGS for 2 mA with w=300u ng=60 (Cin near 330 fF), VDS=1.0 V
.lib cornerMOSlv.lib mos_tt
Vd d 0 dc 1.0
Vg g 0 dc 0.5
xm1 d g 0 0 sg13_lv_nmos w=300u l=0.13u ng=60
.control
set noaskquit
dc Vg 0.44 0.50 0.005
let id = -i(Vd)
let gm = deriv(id)
let gmid = gm/id
print id gm gmid
quit
.endc
.end
