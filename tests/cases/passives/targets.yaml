# helpers must give back their targets
rppd_length:
  - {resistance: 100.0, w: 4.0, temperature: 27.0}
  - {resistance: 250.0, w: 2.0, temperature: 85.0}
  - {resistance: 1000.0, w: 1.0, temperature: -40.0}
  - {resistance: 1000.0, w: 1.0, temperature: 125.0}
  - {resistance: 8000.0, w: 0.5, temperature: 27.0}
cmim_side:
  - {capacitance: 1.0e-13, corner: cap_typ}
  - {capacitance: 1.0e-12, corner: cap_typ}
  - {capacitance: 5.0e-12, corner: cap_bcs}
  - {capacitance: 2.0e-11, corner: cap_wcs}
tolerance: 0.005
diameter_for:
  inductances_nh: [0.6, 1.25, 2.4]
  widths: [8.0, 4.0]
  s: 2.1
  turns: [1, 2]
  tolerance: 0.01
  # out of reach between the minimum diameter and 500 um (model values at both ends)
  misses:
    - {inductance_nh: 2.4, w: 8.0, turns: 1, reason: "d from 43.73 to 500 um gives 0.1114 to 1.718 nH"}
    - {inductance_nh: 2.4, w: 4.0, turns: 1, reason: "d from 24.42 to 500 um gives 0.06996 to 1.936 nH"}
    - {inductance_nh: 0.6, w: 8.0, turns: 2, reason: "d from 75.31 to 500 um gives 0.6469 to 5.852 nH"}
  refused_nh: [0.01, 50.0]
