# a copy of the kit's files with one fault; the call must fail naming the file and the key
# file is relative to libs.tech; find is replaced by replace (null deletes the file)
- {file: ngspice/models/cornerRES.lib, find: null, call: rppd, message: "the kit has no cornerRES.lib"}
- {file: ngspice/models/resistors_mod.lib, find: null, call: rhigh, message: "the kit has no resistors_mod.lib"}
- {file: ngspice/models/cornerCAP.lib, find: null, call: cap_cmim, message: "the kit has no cornerCAP.lib"}
- {file: klayout/python/sg13g2_pycell_lib/sg13g2_tech.json, find: null, call: rppd, message: "the kit has no sg13g2_tech.json"}
- file: ngspice/models/cornerRES.lib
  find: "  .param rsh_rppd  = 260.0\n"
  replace: ""
  call: rppd
  message: "cornerRES.lib section res_typ has no parameter rsh_rppd"
- file: ngspice/models/cornerRES.lib
  find: "  .param rsh_rhigh = 1700\n"
  replace: ""
  call: rhigh_wcs
  message: "cornerRES.lib section res_wcs has no parameter rsh_rhigh"
- file: ngspice/models/cornerRES.lib
  find: ".LIB res_bcs\n"
  replace: ".LIB res_bcs_old\n"
  call: rppd_bcs
  message: "cornerRES.lib has no section res_bcs"
- file: ngspice/models/cornerRES.lib
  find: "  .param rsh_rppd  = 260.0\n"
  replace: "  .param rsh_rppd  = 260 ohm\n"
  call: rppd
  message: "cornerRES.lib line 21: cannot read 'ohm' after the parameters"
- file: ngspice/models/cornerRES.lib
  find: "  .param rsh_rppd  = 260.0\n"
  replace: "  .param rsh_rppd  = two\n"
  call: rppd
  message: "cornerRES.lib section res_typ parameter rsh_rppd: 'two' is not defined"
- file: ngspice/models/cornerCAP.lib
  find: ".param cap_carea = 1.5E-15\n"
  replace: ""
  call: cap_cmim
  message: "cornerCAP.lib section cap_typ has no parameter cap_carea"
- file: ngspice/models/resistors_mod.lib
  find: "+tc1=170e-6\n"
  replace: "+tc1=170e-6\n+tc1fudge=1e-6\n"
  call: rppd
  message: "(res_rppd) parameter tc1fudge is not known to cartis.passives"
- file: ngspice/models/resistors_mod.lib
  find: "+rsh=rsh_rppd\n"
  replace: "+rsh=rsh_ppd\n"
  call: rppd
  message: "(res_rppd) parameter rsh uses rsh_ppd, which cornerRES.lib section res_typ does not define"
- file: ngspice/models/resistors_mod.lib
  find: "+xw=0.006\n"
  replace: "+xw=0.006\n+cja=1e-15\n"
  call: rppd
  message: "(res_rppd) parameter cja = 1e-15; only 0 is modelled"
- file: ngspice/models/resistors_mod.lib
  find: ".subckt rhigh 1 2 bn\n"
  replace: ".subckt rhigh_old 1 2 bn\n"
  call: rhigh
  message: "resistors_mod.lib has no subcircuit rhigh"
- file: ngspice/models/capacitors_mod.lib
  find: "R1 PLUS 1 r=55m\n"
  replace: "R1 PLUS 1 r=fiftyfive\n"
  call: cap_cmim
  message: "capacitors_mod.lib line 57 r: 'fiftyfive' is not defined"
- file: ngspice/models/capacitors_mod.lib
  find: "CJSW=40E-18)"
  replace: "CJSW=40E-18 DI=3.9)"
  call: cap_cmim
  message: "(cmim_core) parameter di is not known to cartis.passives"
- file: klayout/python/sg13g2_pycell_lib/sg13g2_tech.json
  find: "\"cmim_minLW\": \"1.14u\","
  replace: ""
  call: cap_cmim
  message: "sg13g2_tech.json has no techParams entry cmim_minLW"
