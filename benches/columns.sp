* column cells at 1 and 8 GHz, written by benches/columns.py from design/matrix_da.json; do not edit
* Each column is biased as the matrix model does: diode replicas with ten fingers fed with their share of the
* design current, the cascode gate at vdd, and every port at the DC level that the design currents give
* its line in the DA. gmt1 is the current into the central line per volt at M1's gate, and gm2 the
* current that the tier-2 cell draws from the output line per volt at its input, as the model prints them.

vdd vdd 0 {vdd}

* gate line level, one replica for every M1
ig1 vdd vg1 dc 0.0003852479169
xg1 vg1 vg1 0 0 sg13_lv_nmos w=30u l=0.13u ng=10 m=1

* column 0
ib2_0 vdd vb2_0 dc 0.0006875224644
xb2_0 vb2_0 vb2_0 0 0 sg13_lv_nmos w=30u l=0.13u ng=10 m=1
ib3_0 vdd vb3_0 dc 0.0003375703445
xb3_0 vb3_0 vb3_0 0 0 sg13_lv_nmos w=30u l=0.13u ng=10 m=1
eg_0 gdc_0 0 vg1 0 1
vg_0 g_0 gdc_0 dc 0 ac 1
vrl_0 vdd rl_0 dc 0
vc_0 vdd c_0 dc 0.174131
xcascaded_0 g_0 c_0 vb2_0 rl_0 0 cascaded_cell_0
vcdc_0 vdd cdc_0 dc 0.174131
vin_0 in_0 cdc_0 dc 0 ac 1
vo_0 vdd o_0 dc 0.0279753
vs_0 s_0 0 dc 0
xcs_0 in_0 o_0 vb3_0 vdd s_0 cs_cell_0

* column 1
ib2_1 vdd vb2_1 dc 0.0003513014095
xb2_1 vb2_1 vb2_1 0 0 sg13_lv_nmos w=30u l=0.13u ng=10 m=1
ib3_1 vdd vb3_1 dc 0.0003375703445
xb3_1 vb3_1 vb3_1 0 0 sg13_lv_nmos w=30u l=0.13u ng=10 m=1
eg_1 gdc_1 0 vg1 0 1
vg_1 g_1 gdc_1 dc 0 ac 1
vrl_1 vdd rl_1 dc 0
vc_1 vdd c_1 dc 0.188636
xcascaded_1 g_1 c_1 vb2_1 rl_1 0 cascaded_cell_1
vcdc_1 vdd cdc_1 dc 0.188636
vin_1 in_1 cdc_1 dc 0 ac 1
vo_1 vdd o_1 dc 0.0354511
vs_1 s_1 0 dc 0
xcs_1 in_1 o_1 vb3_1 vdd s_1 cs_cell_1

* column 2
ib2_2 vdd vb2_2 dc 0.00113470387
xb2_2 vb2_2 vb2_2 0 0 sg13_lv_nmos w=30u l=0.13u ng=10 m=1
ib3_2 vdd vb3_2 dc 0.001098457967
xb3_2 vb3_2 vb3_2 0 0 sg13_lv_nmos w=30u l=0.13u ng=10 m=1
eg_2 gdc_2 0 vg1 0 1
vg_2 g_2 gdc_2 dc 0 ac 1
vrl_2 vdd rl_2 dc 0
vc_2 vdd c_2 dc 0.203011
xcascaded_2 g_2 c_2 vb2_2 rl_2 0 cascaded_cell_2
vcdc_2 vdd cdc_2 dc 0.203011
vin_2 in_2 cdc_2 dc 0 ac 1
vo_2 vdd o_2 dc 0.0425505
vs_2 s_2 0 dc 0
xcs_2 in_2 o_2 vb3_2 vdd s_2 cs_cell_2

.control
set numdgt = 7
op
let id_m1_0_ma = i(vrl_0) * 1e3
let id_m2_0_ma = i(vc_0) * 1e3
let id_mc_0_ma = i(vo_0) * 1e3
let id_m3_0_ma = i(vs_0) * 1e3
let id_m1_1_ma = i(vrl_1) * 1e3
let id_m2_1_ma = i(vc_1) * 1e3
let id_mc_1_ma = i(vo_1) * 1e3
let id_m3_1_ma = i(vs_1) * 1e3
let id_m1_2_ma = i(vrl_2) * 1e3
let id_m2_2_ma = i(vc_2) * 1e3
let id_mc_2_ma = i(vo_2) * 1e3
let id_m3_2_ma = i(vs_2) * 1e3
print id_m1_0_ma id_m2_0_ma id_m3_0_ma id_mc_0_ma id_m1_1_ma id_m2_1_ma id_m3_1_ma id_mc_1_ma id_m1_2_ma id_m2_2_ma id_m3_2_ma id_mc_2_ma

ac lin 8 1e9 8e9
* column 0
let gmt1_0 = -i(vc_0)
let gm2_0 = i(vo_0)
let y11_0 = -i(vg_0)
let gmt1_0_deg = 180 / pi * cph(gmt1_0)
let gmt1_0_1g_ms = abs(gmt1_0[0]) * 1e3
let gmt1_0_1g_deg = gmt1_0_deg[0]
let gmt1_0_8g_ms = abs(gmt1_0[7]) * 1e3
let gmt1_0_8g_deg = gmt1_0_deg[7]
let gm2_0_deg = 180 / pi * cph(gm2_0)
let gm2_0_1g_ms = abs(gm2_0[0]) * 1e3
let gm2_0_1g_deg = gm2_0_deg[0]
let gm2_0_8g_ms = abs(gm2_0[7]) * 1e3
let gm2_0_8g_deg = gm2_0_deg[7]
let cin1_0_1g_ff = imag(y11_0[0]) / (2 * pi * 1e9) * 1e15
* column 1
let gmt1_1 = -i(vc_1)
let gm2_1 = i(vo_1)
let y11_1 = -i(vg_1)
let gmt1_1_deg = 180 / pi * cph(gmt1_1)
let gmt1_1_1g_ms = abs(gmt1_1[0]) * 1e3
let gmt1_1_1g_deg = gmt1_1_deg[0]
let gmt1_1_8g_ms = abs(gmt1_1[7]) * 1e3
let gmt1_1_8g_deg = gmt1_1_deg[7]
let gm2_1_deg = 180 / pi * cph(gm2_1)
let gm2_1_1g_ms = abs(gm2_1[0]) * 1e3
let gm2_1_1g_deg = gm2_1_deg[0]
let gm2_1_8g_ms = abs(gm2_1[7]) * 1e3
let gm2_1_8g_deg = gm2_1_deg[7]
let cin1_1_1g_ff = imag(y11_1[0]) / (2 * pi * 1e9) * 1e15
* column 2
let gmt1_2 = -i(vc_2)
let gm2_2 = i(vo_2)
let y11_2 = -i(vg_2)
let gmt1_2_deg = 180 / pi * cph(gmt1_2)
let gmt1_2_1g_ms = abs(gmt1_2[0]) * 1e3
let gmt1_2_1g_deg = gmt1_2_deg[0]
let gmt1_2_8g_ms = abs(gmt1_2[7]) * 1e3
let gmt1_2_8g_deg = gmt1_2_deg[7]
let gm2_2_deg = 180 / pi * cph(gm2_2)
let gm2_2_1g_ms = abs(gm2_2[0]) * 1e3
let gm2_2_1g_deg = gm2_2_deg[0]
let gm2_2_8g_ms = abs(gm2_2[7]) * 1e3
let gm2_2_8g_deg = gm2_2_deg[7]
let cin1_2_1g_ff = imag(y11_2[0]) / (2 * pi * 1e9) * 1e15
print gmt1_0_1g_ms gmt1_0_1g_deg gmt1_0_8g_ms gmt1_0_8g_deg gm2_0_1g_ms gm2_0_1g_deg gm2_0_8g_ms gm2_0_8g_deg cin1_0_1g_ff gmt1_1_1g_ms gmt1_1_1g_deg gmt1_1_8g_ms gmt1_1_8g_deg gm2_1_1g_ms gm2_1_1g_deg gm2_1_8g_ms gm2_1_8g_deg cin1_1_1g_ff gmt1_2_1g_ms gmt1_2_1g_deg gmt1_2_8g_ms gmt1_2_8g_deg gm2_2_1g_ms gm2_2_1g_deg gm2_2_8g_ms gm2_2_8g_deg cin1_2_1g_ff
.endc
.end
