* tapered output ladder: fwd=1 falls forward (112.5,75,50), fwd=0 rises (22.2,33.3,50); fc=16 GHz T sections
.param pi=3.14159265 fc=16e9
.param z0={fwd*112.5+(1-fwd)*22.222} z1={fwd*75+(1-fwd)*33.333} z2=50
.param l0={z0/(pi*fc)} l1={z1/(pi*fc)} l2={z2/(pi*fc)}
.param c0={1/(pi*fc*z0)} c1={1/(pi*fc*z1)} c2={1/(pi*fc*z2)}
.param rtv={rt*rk}
Rterm rt tb {rtv}
Cterm tb 0 {cterm}
La rt n0 {l0/2}
C0 n0 0 {c0}
Lb n0 n1 {l0/2+l1/2}
C1 n1 0 {c1}
Lc n1 n2 {l1/2+l2/2}
C2 n2 0 {c2}
Ld n2 o {l2/2}
* choke: at the line's output end (o) when chrev=0, at the reverse node (rt) when chrev=1
Lcho o vd {chrev*1e6+(1-chrev)*lch}
Lchr rt vd {chrev*lch+(1-chrev)*1e6}
Vdd vd 0 dc 1.2
Cblk o p {cblk}
Rport p s 50
