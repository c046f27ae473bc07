* run at ff, 1.2 V, 27 C, res typ, cap typ
* written by tests/cases/crossings/write_runs.py
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1
.temp 27.0
.param vdd=1.2
xdut rfin rfout vdd 0 matrix_da
.end
