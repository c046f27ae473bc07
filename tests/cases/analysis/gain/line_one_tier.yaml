# equation (13): one tapered tier of S = 3 into a 50 ohm termination
module: gain
function: line_gain
inputs: {s: 3, gm: 15.0e-3, r_load: 50.0}
work: |
  A_v = S Gm R_L = 3 * 15e-3 * 50 = 2.25
  20 log10(2.25) = 20 * 0.3521825 = 7.04365 dB
expected:
  a_v: 2.25
  a_v_db: 7.04365
tolerance: 1.0e-5
