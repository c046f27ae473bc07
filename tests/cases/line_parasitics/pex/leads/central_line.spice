* central_line: Magic's wiring, each inductor2 put back with cshunt=0 and its shunt capacitance as plain capacitors, and each lead's series inductance; written by cartis.extract
.subckt central_line central_0 central_1 central_2 vdd vss
X0 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X1 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X2 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X3 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X4 m6_69045_n3720# vss cap_cmim l=8.435u w=8.435u
X5 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X6 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X7 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X8 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X9 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X10 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X11 m6_137064_n4254# vss cap_cmim l=13.335u w=13.335u
X12 m1_209580_323# vss vss rppd l=1u w=0.128m
X13 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X14 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X15 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X16 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X17 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X18 m6_187908_1543# m6_187318_360# vss rppd l=1.005u w=10u
X19 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X20 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X21 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X22 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X23 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X24 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X25 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X26 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X27 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
X28 vdd m1_209580_323# cap_cmim l=63.235u w=63.235u
C0 vss m6_187908_1543# 0.31621f
C1 vss vdd 0.25435f
C5 m1_209580_323# vss 0.00191f
C9 vss m6_179132_n1400# 0.00217f
C10 m6_187318_360# m6_187908_1543# 0.72641f
C11 m1_209580_323# vss 5.77565f
C12 m6_169645_n1400# m6_152236_n1400# 0.53171f
C16 m1_209580_323# m6_187908_1543# 0.0297f
C17 m6_179132_n1400# m6_187908_1543# 0.00431f
C18 m6_137064_n4254# central_0 0.00689f
C23 m6_187318_360# vss 0.32193f
C24 central_0 vss 14.69944f
C25 central_1 vss 15.11347f
C26 central_2 vss 15.079f
C27 m6_169645_n1400# vss 5.68532f
C28 m6_152236_n1400# vss 10.2449f
C29 m6_103834_n1400# vss 9.91065f
C30 m6_83481_n1400# vss 9.91065f
C31 m6_36060_n1400# vss 9.91065f
C32 m6_15707_n1400# vss 9.91065f
C33 m6_179132_n1400# vss 5.91243f
C34 m6_119941_n1400# vss 32.15157f
C35 m6_52167_n1400# vss 30.96458f
C36 m6_n800_n3904# vss 22.6507f
C37 m6_187318_360# vss 3.31897f
C39 m6_187908_1543# vss 3.80877f
C41 m1_209580_323# vss 0.80768p
C42 m6_137064_n4254# vss 2.41573f
C43 m6_69045_n3720# vss 1.51156f
C44 vdd vss 0.73371p
XL0 m6_15707_n1400# m6_36060_n1400# vss inductor2 w=4e-6 s=2.1e-6 d=91.76e-6 nr_r=4 cshunt=0
CL0a m6_15707_n1400# vss 6.46872e-14
CL0b m6_36060_n1400# vss 6.46872e-14
XL1 m6_83481_n1400# m6_103834_n1400# vss inductor2 w=4e-6 s=2.1e-6 d=101.63e-6 nr_r=3 cshunt=0
CL1a m6_83481_n1400# vss 5.02804e-14
CL1b m6_103834_n1400# vss 5.02804e-14
XL2 m6_152236_n1400# m6_169645_n1400# vss inductor2 w=4e-6 s=2.1e-6 d=86.19e-6 nr_r=2 cshunt=0
CL2a m6_152236_n1400# vss 2.93604e-14
CL2b m6_169645_n1400# vss 2.93604e-14
Llead1 m6_52167_n1400# m6_69045_n3720# 4.15211e-12
Llead2 m6_119941_n1400# m6_137064_n4254# 5.29059e-12
Llead3 m6_179132_n1400# m6_187318_360# 1.65838e-12
Llead4 m6_187908_1543# vdd 3.64745e-12
Llead5 m6_15707_n1400# m6_n800_n3904# 1.24186e-10
Llead6 m6_36060_n1400# m6_52167_n1400# 1.24186e-10
Llead7 m6_52167_n1400# m6_83481_n1400# 1.24186e-10
Llead8 m6_103834_n1400# m6_119941_n1400# 1.24186e-10
Llead9 m6_119941_n1400# m6_152236_n1400# 1.33953e-10
Llead10 m6_169645_n1400# m6_179132_n1400# 6.20229e-11
* leads 11, 12 join central_2 and m6_n800_n3904#; their inductances are in parallel
Llead11 central_2 m6_n800_n3904# 1.52769e-11
* leads 13, 14 join central_1 and m6_52167_n1400#; their inductances are in parallel
Llead13 central_1 m6_52167_n1400# 1.52769e-11
* leads 15, 16 join central_0 and m6_119941_n1400#; their inductances are in parallel
Llead15 central_0 m6_119941_n1400# 1.52769e-11
.ends
