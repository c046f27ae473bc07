* common-source stage of kit devices between 50 ohm ports
* this deck made cs_stage.s2p, the Touchstone file kept beside it (sp from 0.1 to 30 GHz, written by wrs2p)
vdd vdd 0 {vdd}
vbias bias 0 0.6
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50

* input block and gate feed
xcin in g cap_cmim w=30e-6 l=30e-6 m=1
xrg g bias 0 rppd w=1e-6 l=20e-6 b=0 m=1

* stage and load
xm d g 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xrl vdd d 0 rppd w=1e-6 l=2e-6 b=0 m=1

* output block
xcout d out cap_cmim w=30e-6 l=30e-6 m=1

.control
op
let id_ma = -i(vdd) * 1e3
let vd = v(d)
print id_ma vd
sp lin 300 0.1e9 30e9
* wrs2p writes R from a vector Rbase, which sp does not make, so it is set to the ports' z0 here
let Rbase = 50
wrs2p cs_stage.s2p
.endc
.end
