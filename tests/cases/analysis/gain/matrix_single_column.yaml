# equation (14) at its lower limit S = 1: one column, two cells in cascade
module: gain
function: matrix_gain
inputs: {s: 1, gm1: 20.0e-3, gm2: 40.0e-3, r_load1: 50.0, r_load2: 50.0}
work: |
  tier 1     1 * 20e-3 * 50 = 1
  tier 2     1 * 40e-3 * 50 = 2
  A_v = 1 * 2 = 2,  20 log10(2) = 6.02060 dB
expected:
  a_v1: 1.0
  a_v2: 2.0
  a_v: 2.0
  a_v_db: 6.02060
tolerance: 1.0e-5
