# every input missing, garbled or out of range; each must be refused with its name in the message
bases:
  rppd: {w: 4.0, l: 1.0, temperature: 27.0, corner: res_typ}
  rhigh: {w: 0.5, l: 7.0, temperature: 27.0, corner: res_typ}
  cap_cmim: {w: 26.0, l: 26.0, corner: cap_typ, temperature: 27.0}
  rppd_length: {resistance: 100.0, w: 4.0, temperature: 27.0, corner: res_typ}
  cmim_side: {capacitance: 1.0e-12, corner: cap_typ}
refused:
  - {call: rppd, name: w, value: null, message: "rppd w is missing"}
  - {call: rppd, name: w, value: "4u", message: "rppd w = '4u' is not a finite number"}
  - {call: rppd, name: w, value: .nan, message: "rppd w = nan is not a finite number"}
  - {call: rppd, name: w, value: .inf, message: "rppd w = inf is not a finite number"}
  - {call: rppd, name: w, value: true, message: "rppd w = True is not a finite number"}
  - {call: rppd, name: w, value: 0, message: "rppd w = 0 must be positive"}
  - {call: rppd, name: w, value: -4.0, message: "rppd w = -4.0 must be positive"}
  - {call: rppd, name: l, value: null, message: "rppd l is missing"}
  - {call: rppd, name: l, value: "1.0", message: "rppd l = '1.0' is not a finite number"}
  - {call: rppd, name: l, value: -1.0, message: "rppd l = -1.0 must be positive"}
  - {call: rppd, name: temperature, value: null, message: "rppd temperature is missing"}
  - {call: rppd, name: temperature, value: "hot", message: "rppd temperature = 'hot' is not a finite number"}
  - {call: rppd, name: temperature, value: .nan, message: "rppd temperature = nan is not a finite number"}
  - {call: rppd, name: corner, value: nokit_typ, message: "rppd corner 'nokit_typ' is not one of res_typ, res_bcs, res_wcs"}
  - {call: rppd, name: corner, value: cap_typ, message: "rppd corner 'cap_typ' is not one of res_typ, res_bcs, res_wcs"}
  - {call: rppd, name: corner, value: null, message: "rppd corner None is not one of"}
  - {call: rppd, name: corner, value: RES_TYP, message: "rppd corner 'RES_TYP' is not one of"}
  - {call: rhigh, name: w, value: null, message: "rhigh w is missing"}
  - {call: rhigh, name: l, value: "7", message: "rhigh l = '7' is not a finite number"}
  - {call: rhigh, name: temperature, value: .inf, message: "rhigh temperature = inf is not a finite number"}
  - {call: rhigh, name: corner, value: nokit_typ, message: "rhigh corner 'nokit_typ' is not one of"}
  - {call: cap_cmim, name: w, value: null, message: "cap_cmim w is missing"}
  - {call: cap_cmim, name: w, value: "26u", message: "cap_cmim w = '26u' is not a finite number"}
  - {call: cap_cmim, name: l, value: 0.0, message: "cap_cmim l = 0.0 must be positive"}
  - {call: cap_cmim, name: l, value: .nan, message: "cap_cmim l = nan is not a finite number"}
  - {call: cap_cmim, name: corner, value: nokit_typ, message: "cap_cmim corner 'nokit_typ' is not one of cap_typ, cap_bcs, cap_wcs"}
  - {call: cap_cmim, name: corner, value: res_typ, message: "cap_cmim corner 'res_typ' is not one of"}
  - {call: cap_cmim, name: temperature, value: null, message: "cap_cmim temperature is missing"}
  - {call: rppd_length, name: resistance, value: null, message: "rppd resistance is missing"}
  - {call: rppd_length, name: resistance, value: "100", message: "rppd resistance = '100' is not a finite number"}
  - {call: rppd_length, name: resistance, value: .inf, message: "rppd resistance = inf is not a finite number"}
  - {call: rppd_length, name: resistance, value: -100.0, message: "rppd resistance = -100.0 must be positive"}
  - {call: rppd_length, name: w, value: null, message: "rppd w is missing"}
  - {call: rppd_length, name: w, value: 0.4, message: "rppd w = 0.4 um is under the minimum 0.5 um"}
  - {call: rppd_length, name: temperature, value: "27", message: "rppd temperature = '27' is not a finite number"}
  - {call: rppd_length, name: corner, value: nokit_typ, message: "rppd corner 'nokit_typ' is not one of"}
  - {call: cmim_side, name: capacitance, value: null, message: "cap_cmim capacitance is missing"}
  - {call: cmim_side, name: capacitance, value: "1p", message: "cap_cmim capacitance = '1p' is not a finite number"}
  - {call: cmim_side, name: capacitance, value: 0.0, message: "cap_cmim capacitance = 0.0 must be positive"}
  - {call: cmim_side, name: corner, value: nokit_typ, message: "cap_cmim corner 'nokit_typ' is not one of"}
diameter_for:
  base: {inductance: 1.25e-9, w: 8.0, s: 2.1, turns: 2}
  refused:
    - {name: inductance, value: null, message: "inductor2 inductance is missing"}
    - {name: inductance, value: "1.25n", message: "inductor2 inductance = '1.25n' is not a number"}
    - {name: inductance, value: .nan, message: "inductor2 inductance = nan is not a number"}
    - {name: inductance, value: -1.25e-9, message: "inductor2 inductance = -1.25e-09 must be positive"}
    - {name: inductance, value: .inf, message: "inductor2 inductance = inf nH is out of reach"}
    - {name: w, value: null, message: "inductor2 w is missing"}
    - {name: w, value: 1.99, message: "inductor2 w = 1.99 um is under the minimum 2 um"}
    - {name: s, value: "2.1u", message: "inductor2 s = '2.1u' is not a number"}
    - {name: turns, value: 1.5, message: "inductor2 turns = 1.5 must be a whole number"}
    - {name: turns, value: null, message: "inductor2 turns is missing"}
