# equation (14): the 3x2 matrix with the cell figures at 2 GHz (15.4 mS and 15.1 mS),
# the paper's R6 = 32 ohm and Z0 = 50 ohm
module: gain
function: matrix_gain
inputs: {s: 3, gm1: 15.4e-3, gm2: 15.1e-3, r_load1: 32.0, r_load2: 50.0}
work: |
  tier 1     S Gm1 R_L1 = 3 * 15.4e-3 * 32 = 1.4784
  tier 2     S Gm2 R_L2 = 3 * 15.1e-3 * 50 = 2.265
  A_v = S^2 Gm1 Gm2 R_L1 R_L2 = 9 * 15.4e-3 * 15.1e-3 * 32 * 50 = 9 * 2.3254e-4 * 1600 = 3.348576
  20 log10(3.348576) = 20 * 0.524860 = 10.4972 dB
expected:
  a_v1: 1.4784
  a_v2: 2.265
  a_v: 3.348576
  a_v_db: 10.4972
tolerance: 1.0e-5
