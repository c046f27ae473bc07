* case 3: Re(Yin) and Cin of sg13_lv_nmos L=0.13u W=190u ng=38, VGS=0.5, VDS=1.0, Ls in source return
.param ls=1e-18 rfm=0
.lib cornerMOSlv.lib mos_tt
Vd d 0 dc 1.0
Vg g 0 dc 0.5 ac 1
xm1 d g s 0 sg13_lv_nmos w=190u l=0.13u ng=38 rfmode={rfm}
* source return: ammeter then Ls to ground; bulk tied to ground
Vss s s1 dc 0
Ls s1 0 {ls}
.control
set noaskquit
op
print @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gmb] @n.xm1.nsg13_lv_nmos[gds]
alterparam ls=1e-18
alterparam rfm=0
reset
op
let idd = -i(Vd)
print idd
ac lin 8 1e9 8e9
let y = -i(Vg)
let yr=real(y)
let yi=imag(y)
let g1=yr[0]
let g4=yr[3]
let g8=yr[7]
let cin1 = yi[0]/(2*pi*1e9)
let cin8 = yi[7]/(2*pi*8e9)
let is = i(Vss)
let gms1 = real(is)[0]
let cgs1 = imag(is)[0]/(2*pi*1e9)
let idac = -i(Vd)
let cgd1 = -imag(idac)[0]/(2*pi*1e9)
echo "RUN rfmode=0 ls=1e-18"
print g1 g4 g8 cin1 cin8 gms1 cgs1 cgd1
destroy all
alterparam ls=0.1n
alterparam rfm=0
reset
op
let idd = -i(Vd)
print idd
ac lin 8 1e9 8e9
let y = -i(Vg)
let yr=real(y)
let yi=imag(y)
let g1=yr[0]
let g4=yr[3]
let g8=yr[7]
let cin1 = yi[0]/(2*pi*1e9)
let cin8 = yi[7]/(2*pi*8e9)
let is = i(Vss)
let gms1 = real(is)[0]
let cgs1 = imag(is)[0]/(2*pi*1e9)
let idac = -i(Vd)
let cgd1 = -imag(idac)[0]/(2*pi*1e9)
echo "RUN rfmode=0 ls=0.1n"
print g1 g4 g8 cin1 cin8 gms1 cgs1 cgd1
destroy all
alterparam ls=0.2n
alterparam rfm=0
reset
op
let idd = -i(Vd)
print idd
ac lin 8 1e9 8e9
let y = -i(Vg)
let yr=real(y)
let yi=imag(y)
let g1=yr[0]
let g4=yr[3]
let g8=yr[7]
let cin1 = yi[0]/(2*pi*1e9)
let cin8 = yi[7]/(2*pi*8e9)
let is = i(Vss)
let gms1 = real(is)[0]
let cgs1 = imag(is)[0]/(2*pi*1e9)
let idac = -i(Vd)
let cgd1 = -imag(idac)[0]/(2*pi*1e9)
echo "RUN rfmode=0 ls=0.2n"
print g1 g4 g8 cin1 cin8 gms1 cgs1 cgd1
destroy all
alterparam ls=0.5n
alterparam rfm=0
reset
op
let idd = -i(Vd)
print idd
ac lin 8 1e9 8e9
let y = -i(Vg)
let yr=real(y)
let yi=imag(y)
let g1=yr[0]
let g4=yr[3]
let g8=yr[7]
let cin1 = yi[0]/(2*pi*1e9)
let cin8 = yi[7]/(2*pi*8e9)
let is = i(Vss)
let gms1 = real(is)[0]
let cgs1 = imag(is)[0]/(2*pi*1e9)
let idac = -i(Vd)
let cgd1 = -imag(idac)[0]/(2*pi*1e9)
echo "RUN rfmode=0 ls=0.5n"
print g1 g4 g8 cin1 cin8 gms1 cgs1 cgd1
destroy all
alterparam ls=1e-18
alterparam rfm=1
reset
op
let idd = -i(Vd)
print idd
ac lin 8 1e9 8e9
let y = -i(Vg)
let yr=real(y)
let yi=imag(y)
let g1=yr[0]
let g4=yr[3]
let g8=yr[7]
let cin1 = yi[0]/(2*pi*1e9)
let cin8 = yi[7]/(2*pi*8e9)
let is = i(Vss)
let gms1 = real(is)[0]
let cgs1 = imag(is)[0]/(2*pi*1e9)
let idac = -i(Vd)
let cgd1 = -imag(idac)[0]/(2*pi*1e9)
echo "RUN rfmode=1 ls=1e-18"
print g1 g4 g8 cin1 cin8 gms1 cgs1 cgd1
destroy all
alterparam ls=0.1n
alterparam rfm=1
reset
op
let idd = -i(Vd)
print idd
ac lin 8 1e9 8e9
let y = -i(Vg)
let yr=real(y)
let yi=imag(y)
let g1=yr[0]
let g4=yr[3]
let g8=yr[7]
let cin1 = yi[0]/(2*pi*1e9)
let cin8 = yi[7]/(2*pi*8e9)
let is = i(Vss)
let gms1 = real(is)[0]
let cgs1 = imag(is)[0]/(2*pi*1e9)
let idac = -i(Vd)
let cgd1 = -imag(idac)[0]/(2*pi*1e9)
echo "RUN rfmode=1 ls=0.1n"
print g1 g4 g8 cin1 cin8 gms1 cgs1 cgd1
destroy all
alterparam ls=0.2n
alterparam rfm=1
reset
op
let idd = -i(Vd)
print idd
ac lin 8 1e9 8e9
let y = -i(Vg)
let yr=real(y)
let yi=imag(y)
let g1=yr[0]
let g4=yr[3]
let g8=yr[7]
let cin1 = yi[0]/(2*pi*1e9)
let cin8 = yi[7]/(2*pi*8e9)
let is = i(Vss)
let gms1 = real(is)[0]
let cgs1 = imag(is)[0]/(2*pi*1e9)
let idac = -i(Vd)
let cgd1 = -imag(idac)[0]/(2*pi*1e9)
echo "RUN rfmode=1 ls=0.2n"
print g1 g4 g8 cin1 cin8 gms1 cgs1 cgd1
destroy all
alterparam ls=0.5n
alterparam rfm=1
reset
op
let idd = -i(Vd)
print idd
ac lin 8 1e9 8e9
let y = -i(Vg)
let yr=real(y)
let yi=imag(y)
let g1=yr[0]
let g4=yr[3]
let g8=yr[7]
let cin1 = yi[0]/(2*pi*1e9)
let cin8 = yi[7]/(2*pi*8e9)
let is = i(Vss)
let gms1 = real(is)[0]
let cgs1 = imag(is)[0]/(2*pi*1e9)
let idac = -i(Vd)
let cgd1 = -imag(idac)[0]/(2*pi*1e9)
echo "RUN rfmode=1 ls=0.5n"
print g1 g4 g8 cin1 cin8 gms1 cgs1 cgd1
destroy all
quit
.endc
.end
