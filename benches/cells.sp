* gain cells: operating point and transconductance at 2 GHz

vdd vdd 0 {vdd}

* bias replicas with the cells' finger widths, currents set for 2 mA, 0.75 mA and 1.5 mA at tt
ib1 vdd r1 55u
xr1 r1 r1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
ib2 vdd r2 25u
xr2 r2 r2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
ib3 vdd r3 72u
xr3 r3 r3 0 0 sg13_lv_nmos w=6u l=0.13u ng=2

* tier-1 cell: gate line level copied from the replica, output held at vdd
e1 g1dc 0 r1 0 1
vin1 g1 g1dc dc 0 ac 1
vsup1 vdd s1 0
vout1 vdd o1 0
xcascaded g1 o1 r2 s1 0 cascaded_cell

* tier-2 cell: input through its own DC block, cascode gate on vdd
vin2 g2 0 dc 0.6 ac 1
vout2 vdd o2 0
xcs g2 o2 r3 vdd 0 cs_cell

.control
op
let i_m1_ma = i(vsup1) * 1e3
let i_m2_ma = i(vout1) * 1e3
let i_cs_ma = i(vout2) * 1e3
let v_gate1 = v(g1)
let v_drain1 = v(xcascaded.x)
let v_gate2 = v(xcascaded.g2)
let v_gate3 = v(xcs.g3)
let v_mid3 = v(xcs.mid)
print i_m1_ma i_m2_ma i_cs_ma v_gate1 v_drain1 v_gate2 v_gate3 v_mid3
ac lin 1 2e9 2e9
let gmt_2g_ms = abs(i(vout1)) * 1e3
let gm_cs_2g_ms = abs(i(vout2)) * 1e3
let gmt_2g_deg = 180 / pi * cph(-i(vout1))
print gmt_2g_ms gm_cs_2g_ms gmt_2g_deg
ac lin 1 100e6 100e6
let gmt_lf_ms = abs(i(vout1)) * 1e3
let gm_cs_lf_ms = abs(i(vout2)) * 1e3
print gmt_lf_ms gm_cs_lf_ms
.endc
.end
