* matrix_da rf bench with the couplings of the drawn spirals, tt, 27 C, 1.2 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=1.2
.include "/work/main/models/inductor2.lib"
.include "/work/main/build/h_coupling/study/matrix_da_1x.spice"
vsupply supply 0 {vdd}
lsupply supply vdd 1e-09
xdut rfin rfout vdd 0 matrix_da
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.nodeset v(xdut.xbias.vn)=0.6
.control
set num_threads = 1
set numdgt = 10
op
let idd_ma = -i(vsupply)*1e3
let v_gate_0 = v(xdut.gate_0)
let v_gate_1 = v(xdut.gate_1)
let v_gate_2 = v(xdut.gate_2)
let v_central_0 = v(xdut.central_0)
let v_central_1 = v(xdut.central_1)
let v_central_2 = v(xdut.central_2)
let v_out_0 = v(xdut.out_0)
let v_out_1 = v(xdut.out_1)
let v_out_2 = v(xdut.out_2)
print idd_ma v_gate_0 v_gate_1 v_gate_2 v_central_0 v_central_1 v_central_2 v_out_0 v_out_1 v_out_2
sp lin 300 1e+08 3e+10
let Rbase = 50
wrs2p da.s2p
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s22_db = db(s_2_2)
let s21_1g_db = s21_db[9]
let s21_2g_db = s21_db[19]
let s21_4g_db = s21_db[39]
let s21_6g_db = s21_db[59]
let s21_8g_db = s21_db[79]
let s11_1g_db = s11_db[9]
let s11_2g_db = s11_db[19]
let s11_4g_db = s11_db[39]
let s11_6g_db = s11_db[59]
let s11_8g_db = s11_db[79]
let s22_1g_db = s22_db[9]
let s22_2g_db = s22_db[19]
let s22_4g_db = s22_db[39]
let s22_6g_db = s22_db[59]
let s22_8g_db = s22_db[79]
let s21_min_db = vecmin(s21_db[9,79])
let s11_max_db = vecmax(s11_db[9,79])
let s22_max_db = vecmax(s22_db[9,79])

let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2) / (2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(delta)
print s21_1g_db s21_2g_db s21_4g_db s21_6g_db s21_8g_db s11_1g_db s11_2g_db s11_4g_db s11_6g_db s11_8g_db s22_1g_db s22_2g_db s22_4g_db s22_6g_db s22_8g_db s21_min_db s11_max_db s22_max_db k_min delta_max

noise v(rfout) v1 lin 15 1e+09 8e+09
setplot noise1
let source = 4*1.380649e-23*290.0*50
let nf = 10*log10(1 + inoise_spectrum^2/source)
let nf_avg_db = mean(nf)
let nf_1g_db = nf[0]
let nf_1p5g_db = nf[1]
let nf_2g_db = nf[2]
let nf_2p5g_db = nf[3]
let nf_3g_db = nf[4]
let nf_3p5g_db = nf[5]
let nf_4g_db = nf[6]
let nf_4p5g_db = nf[7]
let nf_5g_db = nf[8]
let nf_5p5g_db = nf[9]
let nf_6g_db = nf[10]
let nf_6p5g_db = nf[11]
let nf_7g_db = nf[12]
let nf_7p5g_db = nf[13]
let nf_8g_db = nf[14]
let onoise_1g = onoise_spectrum[0]
let noise_gain_1g = onoise_spectrum[0]/inoise_spectrum[0]
let onoise_4g = onoise_spectrum[6]
let noise_gain_4g = onoise_spectrum[6]/inoise_spectrum[6]
let onoise_8g = onoise_spectrum[14]
let noise_gain_8g = onoise_spectrum[14]/inoise_spectrum[14]
print nf_avg_db nf_1g_db nf_1p5g_db nf_2g_db nf_2p5g_db nf_3g_db nf_3p5g_db nf_4g_db nf_4p5g_db nf_5g_db nf_5p5g_db nf_6g_db nf_6p5g_db nf_7g_db nf_7p5g_db nf_8g_db onoise_1g noise_gain_1g onoise_4g noise_gain_4g onoise_8g noise_gain_8g
.endc
.end
