* run at ff, 1.32 V, 27 C, res bcs, cap bcs
* written by tests/cases/crossings/write_runs.py
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.option seed=1
.temp 27.0
.param vdd=1.32
xdut rfin rfout vdd 0 matrix_da
.end
