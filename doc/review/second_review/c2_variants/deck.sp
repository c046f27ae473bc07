* case 2: tapered output line S22, ladder model, claimed variants
* fwd=1: impedance falls forward (112.5, 75, 50 from reverse end); fwd=0: rises (22.2, 33.3, 50)
.param pi=3.14159265 fwd=1 fc=16e9 rt=112.5 lch=10n cblk=20p cterm=20p
.param z0={fwd*112.5+(1-fwd)*22.222} z1={fwd*75+(1-fwd)*33.333} z2=50
.param l0={z0/(pi*fc)} l1={z1/(pi*fc)} l2={z2/(pi*fc)}
.param c0={1/(pi*fc*z0)} c1={1/(pi*fc*z1)} c2={1/(pi*fc*z2)}
* reverse termination through its DC block
Rterm rt tb {rt}
Cterm tb 0 {cterm}
* three T sections; cells attach at n0 (far/reverse), n1, n2 (near)
La rt n0 {l0/2}
C0 n0 0 {c0}
Lb n0 n1 {l0/2+l1/2}
C1 n1 0 {c1}
Lc n1 n2 {l1/2+l2/2}
C2 n2 0 {c2}
Ld n2 o {l2/2}
* choke from the drains' node to an AC-ground supply
Lch o vd {lch}
Vdd vd 0 dc 1.2
* rfout DC block and 50 ohm port
Cblk o p {cblk}
Rport p s 50
Vs s 0 dc 0 ac 2
.control
set noaskquit
set wr_singlescale
option numdgt=6
foreach d 1 0
  alterparam fwd=$d
  if $d = 1
    alterparam rt=112.5
  else
    alterparam rt=22.222
  end
  foreach lc 1 10n
    alterparam lch=$lc
    foreach cb 2p 5p 20p 1
      alterparam cblk=$cb
      foreach ct 20p 1
        alterparam cterm=$ct
        reset
        ac lin 141 1e9 8e9
        let mdb = db(v(p)-1)
        let g1=mdb[0]
        let g2=mdb[20]
        let g4=mdb[60]
        let g8=mdb[140]
        let gmax=vecmax(mdb)
        echo "fwd=$d lch=$lc cblk=$cb cterm=$ct"
        print g1 g2 g4 g8 gmax
        destroy all
      end
    end
  end
end
quit
.endc
.end
