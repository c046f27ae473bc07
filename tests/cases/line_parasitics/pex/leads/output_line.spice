* output_line: Magic's wiring, each inductor2 put back with cshunt=0 and its shunt capacitance as plain capacitors, and each lead's series inductance; written by cartis.extract
.subckt output_line out_0 out_1 out_2 rfout vdd vss
X0 m6_n80188_n17255# vss cap_cmim l=39.185u w=39.185u
X1 m6_n80188_n17255# vss cap_cmim l=39.185u w=39.185u
X2 m6_136910_3000# vss cap_cmim l=16.8u w=16.8u
X3 m6_n80188_n17255# vss cap_cmim l=39.185u w=39.185u
X4 m6_n80188_n17255# vss cap_cmim l=39.185u w=39.185u
X5 m6_1190_2171# vss cap_cmim l=6.805u w=6.805u
X6 m6_169872_1507# m5_169645_1801# cap_cmim l=43.91u w=43.91u
X7 m6_169872_1507# m5_169645_1801# cap_cmim l=43.91u w=43.91u
X8 m6_169872_1507# m5_169645_1801# cap_cmim l=43.91u w=43.91u
X9 m6_169872_1507# m5_169645_1801# cap_cmim l=43.91u w=43.91u
X10 m6_69199_2471# vss cap_cmim l=11.505u w=11.505u
X11 m6_n63402_n3194# m6_n63366_n910# vss rppd l=1.26u w=4u
C3 m6_69199_2471# out_1 0.01009f
C4 m6_n63402_n3194# m6_n63366_n910# 0.47665f
C9 m6_169645_n200# m6_152036_n200# 0.53171f
C13 m6_136910_3000# out_0 0.06202f
C15 m6_n63366_n910# vss 0.16754f
C19 m6_n63402_n3194# vss 0.16407f
C21 m5_169645_1801# m6_169645_n200# 0.83851f
C22 m6_101871_n200# m6_84262_n200# 0.53171f
C26 m6_169872_1507# m5_169645_1801# 15.82943f
C27 m6_n33677_n200# m6_n48682_n200# 0.53171f
C29 m6_n63402_n3194# vss 2.49341f
C30 vdd vss 7.96313f
C31 m6_230031_n200# vss 8.3236f
C32 m6_200450_n200# vss 13.8069f
C33 m6_152036_n200# vss 10.3649f
C34 m6_101871_n200# vss 10.3649f
C35 m6_84262_n200# vss 10.3649f
C36 m6_37426_n200# vss 9.62095f
C37 m6_14824_n200# vss 9.62095f
C38 m6_n33677_n200# vss 10.3649f
C39 m6_n48682_n200# vss 8.80303f
C40 m6_n63366_n260# vss 8.80481f
C41 m6_169645_n200# vss 15.3014f
C42 rfout vss 0.98955f
C43 m6_53050_n200# vss 19.88766f
C44 m6_n16388_n200# vss 19.82658f
C45 m6_119160_n200# vss 21.62696f
C46 out_0 vss 2.38624f
C47 out_1 vss 2.84484f
C48 out_2 vss 2.8437f
C49 m6_n63366_n910# vss 2.14755f
C51 m6_69199_2471# vss 2.70857f
C52 m6_169872_1507# vss 22.31182f
C53 m5_169645_1801# vss 65.04231f
C54 m6_1190_2171# vss 1.37208f
C55 m6_n80188_n17255# vss 33.81553f
C56 m6_136910_3000# vss 4.09534f
XL0 m6_n48682_n200# m6_n33677_n200# vss inductor2 w=8e-6 s=2.1e-6 d=176.15e-6 nr_r=2 cshunt=0
CL0a m6_n48682_n200# vss 6.56196e-14
CL0b m6_n33677_n200# vss 6.56196e-14
XL1 m6_14824_n200# m6_37426_n200# vss inductor2 w=8e-6 s=2.1e-6 d=145.08e-6 nr_r=3 cshunt=0
CL1a m6_14824_n200# vss 8.67522e-14
CL1b m6_37426_n200# vss 8.67522e-14
XL2 m6_84262_n200# m6_101871_n200# vss inductor2 w=8e-6 s=2.1e-6 d=192.63e-6 nr_r=2 cshunt=0
CL2a m6_84262_n200# vss 7.04373e-14
CL2b m6_101871_n200# vss 7.04373e-14
XL3 m6_152036_n200# m6_169645_n200# vss inductor2 w=8e-6 s=2.1e-6 d=86.73e-6 nr_r=2 cshunt=0
CL3a m6_152036_n200# vss 3.94791e-14
CL3b m6_169645_n200# vss 3.94791e-14
XL4 m6_230031_n200# m6_200450_n200# vss inductor2 w=8e-6 s=2.1e-6 d=130.7e-6 nr_r=5 cshunt=0
CL4a m6_230031_n200# vss 1.48476e-13
CL4b m6_200450_n200# vss 1.48476e-13
* lead 15 lies in wider metal of out_fwd; its inductance is in series with lead 6
Llead1 m6_n63366_n260# m6_n63366_n910# 1.65838e-12
Llead2 m6_n63402_n3194# m6_n80188_n17255# 2.56938e-12
Llead3 m6_1190_2171# m6_n16388_n200# 3.9984e-12
Llead4 m6_53050_n200# m6_69199_2471# 4.82492e-12
Llead5 m6_119160_n200# m6_136910_3000# 6.2044e-12
Llead6 m6_169645_n200# m6_169872_1507# 2.61049e-11
Llead7 m5_169645_1801# rfout 3.59063e-12
Llead8 m6_n48682_n200# m6_n63366_n260# 1.06384e-10
Llead9 m6_n16388_n200# m6_n33677_n200# 1.31953e-10
Llead10 m6_14824_n200# m6_n16388_n200# 1.15505e-10
Llead11 m6_37426_n200# m6_53050_n200# 1.15505e-10
Llead12 m6_53050_n200# m6_84262_n200# 1.31953e-10
Llead13 m6_101871_n200# m6_119160_n200# 1.31953e-10
Llead14 m6_119160_n200# m6_152036_n200# 1.31953e-10
Llead16 m6_169645_n200# m6_200450_n200# 1.86585e-10
Llead17 m6_230031_n200# vdd 9.46948e-11
Llead18 m6_n16388_n200# out_2 1.91812e-11
Llead19 m6_53050_n200# out_1 1.91812e-11
Llead20 m6_119160_n200# out_0 1.91812e-11
.ends
