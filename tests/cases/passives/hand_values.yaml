# model values worked by hand from resistors_mod.lib, capacitors_mod.lib and the typical corners
rppd:
  inputs: {w: 4.0, l: 1.0, temperature: 85.0}
  arithmetic: |
    effective width  4 + 0.006 (subcircuit weff) + 0.006 (card xw) = 4.012 um
    body             260 * 1 / 4.012 * (1 + 58 (170e-6 + 58 * 0.4e-6)) = 64.8056 * 1.0112056 = 65.5318 ohm
    ends             2 * 35e-6 / 4e-6 * (1 + 58 * -950e-6) = 17.5 * 0.9449 = 16.5358 ohm
    total            82.0675 ohm
    each end         90e-18 * 0.5 (1 + 0.86) 4 + 25e-18 (1 + 0.86 + 4) = 334.8 + 146.5 = 481.3 aF
  expected: {resistance_ohm: 82.0675, body_ohm: 65.5318, ends_ohm: 16.5358, end_capacitance_af: 481.3}
rhigh:
  inputs: {w: 0.5, l: 7.0, temperature: -40.0}
  arithmetic: |
    effective width  0.5 - 0.04 (subcircuit weff) - 0.04 (card xw) = 0.42 um
    factor           1 - 67 (-2300e-6 - 67 * 2.1e-6) = 1.1635269, the same for body and ends
    body             1360 * 7 / 0.42 * 1.1635269 = 22666.67 * 1.1635269 = 26373.28 ohm
    ends             2 * 80e-6 / 0.5e-6 * 1.1635269 = 372.33 ohm
    total            26745.61 ohm
  expected: {resistance_ohm: 26745.61, body_ohm: 26373.28, ends_ohm: 372.33}
cap_cmim:
  inputs: {w: 26.0, l: 26.0}
  arithmetic: |
    area   1.5e-15 F/um2 * 676 um2 = 1.014 pF
    edge   40e-18 F/um * 2 (26 + 26) um = 4.16 fF
    total  1.01816 pF, in series with R1 = 55 mohm
  expected: {capacitance_pf: 1.01816, resistance_ohm: 0.055}
tolerance: 1.0e-4
