* bias_cell testbench, written by cartis.bias from design/matrix_da.json; do not edit
vdd vdd 0 {vdd}
xbias vdd 0 vg1 vb2_0 vb2_1 vb2_2 vb3_0 vb3_1 vb3_2 vcas bias_cell

* M1 on vg1, its drain where its load leaves it at the design current
vm1 dm1 0 {vdd-0.3222}
xm1 dm1 vg1 0 0 sg13_lv_nmos w=201u l=0.13u ng=67

* meters: copies of MN1 and of each replica, set to the cell's levels after the first op
vmref mref 0 0
xmref mref mref 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vmvg1 mvg1 0 0
xmvg1 mvg1 mvg1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vmvb2_0 mvb2_0 0 0
xmvb2_0 mvb2_0 mvb2_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vmvb2_1 mvb2_1 0 0
xmvb2_1 mvb2_1 mvb2_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vmvb2_2 mvb2_2 0 0
xmvb2_2 mvb2_2 mvb2_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vmvb3_0 mvb3_0 0 0
xmvb3_0 mvb3_0 mvb3_0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vmvb3_1 mvb3_1 0 0
xmvb3_1 mvb3_1 mvb3_1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
vmvb3_2 mvb3_2 0 0
xmvb3_2 mvb3_2 mvb3_2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1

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
