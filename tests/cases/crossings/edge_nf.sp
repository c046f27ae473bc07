* run at ss, 1.08 V, 85 C, res wcs, cap wcs
* written by tests/cases/crossings/write_runs.py
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.option seed=1
.temp 85.0
.param vdd=1.08
xdut rfin rfout vdd 0 matrix_da
.end
