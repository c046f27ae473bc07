* gate_line: Magic's wiring, each inductor2 put back with cshunt=0 and its shunt capacitance as plain capacitors, and each lead's series inductance; written by cartis.extract
.subckt gate_line rfin gate_0 gate_1 gate_2 vg1 vss
X0 m6_245509_1565# vss cap_cmim l=57.705u w=57.705u
X1 m6_245509_1565# vss cap_cmim l=57.705u w=57.705u
X2 m6_245509_1565# vss cap_cmim l=57.705u w=57.705u
X3 m6_n79586_n1400# m6_n54987_n1400# cap_cmim l=57.705u w=57.705u
X4 m6_245509_1565# vss cap_cmim l=57.705u w=57.705u
X5 m6_n79586_n1400# m6_n54987_n1400# cap_cmim l=57.705u w=57.705u
X6 m6_n79586_n1400# m6_n54987_n1400# cap_cmim l=57.705u w=57.705u
X7 m6_1046_n2891# vss cap_cmim l=3.93u w=3.93u
X8 m6_n79586_n1400# m6_n54987_n1400# cap_cmim l=57.705u w=57.705u
X9 m6_243679_1565# m6_243089_360# vss rppd l=1.115u w=18u
X10 m6_136594_n2890# vss cap_cmim l=3.92u w=3.92u
X11 m6_194010_n1400# vg1 vss rhigh l=7.35u w=0.5u
X12 m6_194010_n1400# m6_218703_n7174# vss rppd l=15.16u w=4u
C1 vss m6_245509_1565# 0.00292f
C2 vss m6_194010_n1400# 0.32732f
C4 vg1 m6_194010_n1400# 0.01145f
C5 m6_243089_360# m6_245509_1565# 0.00874f
C6 vss m6_218703_n7174# 0.31227f
C7 vss vg1 0.0145f
C9 m6_n33677_n1400# m6_n44703_n1400# 0.53171f
C10 m6_220133_n3437# m6_194010_n1400# 0.78772f
C12 vss m6_232461_n1400# 0.01195f
C13 m6_243089_360# vss 0.56477f
C19 vss m6_219973_n7174# 0.0713f
C20 vss m6_220133_n3437# 0.0435f
C22 m6_n79586_n1400# m6_n54987_n1400# 17.6005f
C24 m6_194010_n1400# vss 0.05799f
C25 m6_169645_n1400# m6_152036_n1400# 0.53171f
C28 m6_243679_1565# vss 0.56688f
C29 m6_16488_n1400# m6_34097_n1400# 0.53171f
C32 m6_243679_1565# m6_232461_n1400# 0.02065f
C34 m6_243679_1565# m6_243089_360# 0.90923f
C36 rfin m6_n54987_n1400# 0.02344f
C37 m6_84262_n1400# m6_101871_n1400# 0.53171f
C39 vg1 vss 0.02019f
C42 m6_219973_n7174# vss 2.51194f
C43 gate_0 vss 2.79368f
C44 gate_1 vss 2.76755f
C45 gate_2 vss 2.79163f
C46 m6_220133_n3437# vss 9.3148f
C47 m6_169645_n1400# vss 16.63f
C48 m6_152036_n1400# vss 11.7971f
C49 m6_119160_n1400# vss 23.68575f
C50 m6_101871_n1400# vss 11.7923f
C51 m6_84262_n1400# vss 11.7989f
C52 m6_51386_n1400# vss 23.8623f
C53 m6_34097_n1400# vss 11.7975f
C54 m6_16488_n1400# vss 11.7915f
C55 m6_n16388_n1400# vss 23.68399f
C56 m6_n33677_n1400# vss 11.7983f
C57 m6_n44703_n1400# vss 7.30225f
C58 rfin vss 1.00556f
C59 m6_232461_n1400# vss 8.10443f
C60 m6_243089_360# vss 5.21225f
C61 m6_218703_n7174# vss 2.80171f
C63 vg1 vss 0.90352f
C65 m6_194010_n1400# vss 21.14967f
C66 m6_136594_n2890# vss 1.01157f
C68 m6_243679_1565# vss 5.92455f
C69 m6_n79586_n1400# vss 33.7878f
C70 m6_n54987_n1400# vss 0.11463p
C71 m6_1046_n2891# vss 1.01009f
C72 m6_245509_1565# vss 50.93325f
XL0 m6_n44703_n1400# m6_n33677_n1400# vss inductor2 w=8e-6 s=2.1e-6 d=96.98e-6 nr_r=2 cshunt=0
CL0a m6_n44703_n1400# vss 4.24755e-14
CL0b m6_n33677_n1400# vss 4.24755e-14
XL1 m6_16488_n1400# m6_34097_n1400# vss inductor2 w=8e-6 s=2.1e-6 d=177.21e-6 nr_r=2 cshunt=0
CL1a m6_16488_n1400# vss 6.59296e-14
CL1b m6_34097_n1400# vss 6.59296e-14
XL2 m6_84262_n1400# m6_101871_n1400# vss inductor2 w=8e-6 s=2.1e-6 d=177.21e-6 nr_r=2 cshunt=0
CL2a m6_84262_n1400# vss 6.59296e-14
CL2b m6_101871_n1400# vss 6.59296e-14
XL3 m6_152036_n1400# m6_169645_n1400# vss inductor2 w=8e-6 s=2.1e-6 d=96.98e-6 nr_r=2 cshunt=0
CL3a m6_152036_n1400# vss 4.24755e-14
CL3b m6_169645_n1400# vss 4.24755e-14
XL4 m6_194010_n1400# m6_220133_n3437# vss inductor2 w=8e-6 s=2.1e-6 d=115.42e-6 nr_r=2 cshunt=0
CL4a m6_194010_n1400# vss 4.78659e-14
CL4b m6_220133_n3437# vss 4.78659e-14
* lead 4 lies in wider metal of gate_end; its inductance is in series with lead 17
* lead 8 lies in wider metal of gate_end; its inductance is in series with lead 17
* lead 18 lies in wider metal of gate_end; its inductance is in series with lead 17
Llead1 m6_n79586_n1400# rfin 3.09791e-12
Llead2 m6_1046_n2891# m6_n16388_n1400# 3.84979e-12
Llead3 m6_119160_n1400# m6_136594_n2890# 3.84705e-12
Llead5 m6_218703_n7174# m6_219973_n7174# 3.09791e-12
Llead6 m6_219973_n7174# m6_220133_n3437# 1.36804e-11
Llead7 m6_232461_n1400# m6_243089_360# 1.65838e-12
Llead9 m6_243679_1565# m6_245509_1565# 5.83106e-12
Llead10 m6_n44703_n1400# m6_n54987_n1400# 6.92983e-11
Llead11 m6_n16388_n1400# m6_n33677_n1400# 1.31953e-10
Llead12 m6_16488_n1400# m6_n16388_n1400# 1.31953e-10
Llead13 m6_34097_n1400# m6_51386_n1400# 1.31953e-10
Llead14 m6_51386_n1400# m6_84262_n1400# 1.31953e-10
Llead15 m6_101871_n1400# m6_119160_n1400# 1.31953e-10
Llead16 m6_119160_n1400# m6_152036_n1400# 1.31953e-10
Llead17 m6_169645_n1400# m6_194010_n1400# 2.10533e-10
Llead19 m6_220133_n3437# m6_232461_n1400# 8.40904e-11
Llead20 gate_2 m6_n16388_n1400# 1.77019e-11
Llead21 gate_1 m6_51386_n1400# 1.77019e-11
Llead22 gate_0 m6_119160_n1400# 1.77019e-11
.ends
