* case 3 side check: rfmode=1 (gate resistance + NQS) input conductance at Ls=0 vs finger count, W=190u VGS=0.5
.param ngv=38
.lib cornerMOSlv.lib mos_tt
Vd d 0 dc 1.0
Vg g 0 dc 0.5 ac 1
xm1 d g 0 0 sg13_lv_nmos w=190u l=0.13u ng={ngv} rfmode=1
.control
set noaskquit
foreach n 19 38 76
  alterparam ngv=$n
  reset
  ac lin 8 1e9 8e9
  let yr=real(-i(Vg))
  let yi=imag(-i(Vg))
  let g8=yr[7]
  let cin1=yi[0]/(2*pi*1e9)
  let rgeff = g8/(2*pi*8e9*cin1)^2
  echo "RUN ng=$n"
  print g8 cin1 rgeff
  destroy all
end
quit
.endc
.end
