* bias_cell testbench, written by cartis.bias from design/matrix_da.json; do not edit
vdd vdd 0 {vdd}
xbias vdd 0 vg1 vb2_0 vb2_1 vb2_2 vb3_0 vb3_1 vb3_2 vcas bias_cell

* M1 on vg1, its drain where its load leaves it at the design current
vm1 dm1 0 {vdd-0.4306}
xm1 dm1 vg1 0 0 sg13_lv_nmos w=192u l=0.13u ng=64

* meters: copies of MN1 and of each replica, set to the cell's levels after the first op
vmref mref 0 0
xmref mref mref 0 0 sg13_lv_nmos w=27u l=0.13u ng=9
vmvg1 mvg1 0 0
xmvg1 mvg1 mvg1 0 0 sg13_lv_nmos w=27u l=0.13u ng=9
vmvb2_0 mvb2_0 0 0
xmvb2_0 mvb2_0 mvb2_0 0 0 sg13_lv_nmos w=27u l=0.13u ng=9
vmvb2_1 mvb2_1 0 0
xmvb2_1 mvb2_1 mvb2_1 0 0 sg13_lv_nmos w=27u l=0.13u ng=9
vmvb2_2 mvb2_2 0 0
xmvb2_2 mvb2_2 mvb2_2 0 0 sg13_lv_nmos w=27u l=0.13u ng=9
vmvb3_0 mvb3_0 0 0
xmvb3_0 mvb3_0 mvb3_0 0 0 sg13_lv_nmos w=27u l=0.13u ng=9
vmvb3_1 mvb3_1 0 0
xmvb3_1 mvb3_1 mvb3_1 0 0 sg13_lv_nmos w=27u l=0.13u ng=9
vmvb3_2 mvb3_2 0 0
xmvb3_2 mvb3_2 mvb3_2 0 0 sg13_lv_nmos w=27u l=0.13u ng=9

* the biased devices of the columns, finger by finger, drains near their levels in the DA
vbvg1 bvg1 0 {vdd-0.4306}
xbvg1_0 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_1 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_2 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_3 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_4 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_5 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_6 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_7 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_8 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_9 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_10 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_11 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_12 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_13 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_14 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_15 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_16 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_17 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_18 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_19 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_20 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_21 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_22 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_23 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_24 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_25 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_26 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_27 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_28 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_29 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_30 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_31 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_32 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_33 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_34 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_35 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_36 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_37 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_38 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_39 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_40 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_41 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_42 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_43 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_44 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_45 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_46 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_47 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_48 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_49 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_50 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_51 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_52 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_53 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_54 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_55 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_56 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_57 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_58 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_59 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_60 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_61 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_62 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvg1_63 bvg1 vg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vbvb2_0 bvb2_0 0 {vdd-0.2}
xbvb2_0_0 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_1 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_2 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_3 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_4 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_5 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_6 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_7 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_8 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_9 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_10 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_11 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_12 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_13 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_14 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_15 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_16 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_0_17 bvb2_0 vb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vbvb2_1 bvb2_1 0 {vdd-0.2}
xbvb2_1_0 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_1 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_2 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_3 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_4 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_5 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_6 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_7 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_8 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_9 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_10 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_11 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_12 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_13 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_14 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_15 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_16 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_1_17 bvb2_1 vb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vbvb2_2 bvb2_2 0 {vdd-0.2}
xbvb2_2_0 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_1 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_2 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_3 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_4 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_5 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_6 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_7 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_8 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_9 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_10 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_11 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_12 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_13 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_14 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_15 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_16 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb2_2_17 bvb2_2 vb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vbvb3_0 bvb3_0 0 0.5
xbvb3_0_0 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_1 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_2 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_3 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_4 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_5 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_6 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_7 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_8 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_9 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_10 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_11 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_12 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_13 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_14 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_15 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_16 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_17 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_18 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_19 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_20 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_21 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_22 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_23 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_24 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_25 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_26 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_27 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_28 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_29 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_30 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_31 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_0_32 bvb3_0 vb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vbvb3_1 bvb3_1 0 0.5
xbvb3_1_0 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_1 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_2 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_3 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_4 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_5 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_6 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_7 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_8 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_9 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_10 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_11 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_12 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_13 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_14 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_15 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_16 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_17 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_18 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_19 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_20 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_1_21 bvb3_1 vb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vbvb3_2 bvb3_2 0 0.5
xbvb3_2_0 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_1 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_2 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_3 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_4 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_5 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_6 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_7 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_8 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_9 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_10 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_11 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_12 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_13 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_14 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_15 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_16 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_17 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_18 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_19 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
xbvb3_2_20 bvb3_2 vb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1

.control
save all @n.xm1.nsg13_lv_nmos[gm]
op
let idd_ua = -i(vdd)*1e6
let gm_m1_ms = @n.xm1.nsg13_lv_nmos[gm]*1e3
let id_m1_ma = -i(vm1)*1e3
let v_vg1 = v(vg1)
let v_vb2_0 = v(vb2_0)
let v_vb2_1 = v(vb2_1)
let v_vb2_2 = v(vb2_2)
let v_vb3_0 = v(vb3_0)
let v_vb3_1 = v(vb3_1)
let v_vb3_2 = v(vb3_2)
let v_vcas = v(vcas)
let v_vn = v(xbias.vn)
let v_vp = v(xbias.vp)
let v_sb = v(xbias.sb)
let v_d2 = v(xbias.d2)
print idd_ua gm_m1_ms id_m1_ma v_vg1 v_vb2_0 v_vb2_1 v_vb2_2 v_vb3_0 v_vb3_1 v_vb3_2 v_vcas v_vn v_vp v_sb v_d2
let ib_vg1_ua = -i(vbvg1)*1e6
let ib_vb2_0_ua = -i(vbvb2_0)*1e6
let ib_vb2_1_ua = -i(vbvb2_1)*1e6
let ib_vb2_2_ua = -i(vbvb2_2)*1e6
let ib_vb3_0_ua = -i(vbvb3_0)*1e6
let ib_vb3_1_ua = -i(vbvb3_1)*1e6
let ib_vb3_2_ua = -i(vbvb3_2)*1e6
print ib_vg1_ua ib_vb2_0_ua ib_vb2_1_ua ib_vb2_2_ua ib_vb3_0_ua ib_vb3_1_ua ib_vb3_2_ua
alter vmref dc = v_vn
alter vmvg1 dc = v_vg1
alter vmvb2_0 dc = v_vb2_0
alter vmvb2_1 dc = v_vb2_1
alter vmvb2_2 dc = v_vb2_2
alter vmvb3_0 dc = v_vb3_0
alter vmvb3_1 dc = v_vb3_1
alter vmvb3_2 dc = v_vb3_2
op
let iref_ua = -i(vmref)*1e6
let i_vg1_ua = -i(vmvg1)*1e6
let i_vb2_0_ua = -i(vmvb2_0)*1e6
let i_vb2_1_ua = -i(vmvb2_1)*1e6
let i_vb2_2_ua = -i(vmvb2_2)*1e6
let i_vb3_0_ua = -i(vmvb3_0)*1e6
let i_vb3_1_ua = -i(vmvb3_1)*1e6
let i_vb3_2_ua = -i(vmvb3_2)*1e6
print iref_ua i_vg1_ua i_vb2_0_ua i_vb2_1_ua i_vb2_2_ua i_vb3_0_ua i_vb3_1_ua i_vb3_2_ua
.endc
.end
