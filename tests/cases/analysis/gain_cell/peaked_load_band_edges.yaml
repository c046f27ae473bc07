# cascaded_cell with 2 nH of shunt peaking in series with RL, at both edges of the band
module: gain_cell
function: transconductance
inputs:
  gm1: 25.0e-3
  gds1: 1.5e-3
  gm2: 9.0e-3
  rl: 150.0
  l_load: 2.0e-9
  c_drain: 250.0e-15
  cgd1: 60.0e-15
  c_gate2: 80.0e-15
  cgd2: 20.0e-15
  cc: 1.0e-12
  rb: 20.0e+3
  frequency: [1.0e+9, 8.0e+9]
derived: >
  Equations (11) and (12) could not be read, so gmT is written from the nodal equations of
  cascaded_cell, with the load RL + jwL_load in place of RL.
work: |
  1 GHz, w = 6.283185e9 rad/s
    Y_g = 5.0e-5 + j 6.785840e-3, |Y_g|^2 = 4.605013e-5
    k = j 6.283185e-3 (5.0e-5 - j 6.785840e-3) / 4.605013e-5 = (4.263712e-5 + j 3.141593e-7) / 4.605013e-5
      = 0.925876 + j 0.006822
    Y_c = k (5.0e-5 + j 5.026548e-4) = 4.28646e-5 + j 4.65737e-4
    Z_L = 150 + j 12.56637, |Z_L|^2 = 22500 + 157.9137 = 22657.91, 1/Z_L = 6.620204e-3 - j 5.546129e-4
    Y_x = 1.5e-3 + 6.620204e-3 + 4.28646e-5 + j (-5.546129e-4 + 1.570796e-3 + 4.65737e-4)
        = 8.163068e-3 + j 1.481920e-3, |Y_x|^2 = 6.883177e-5
    (0.025 - j 3.769911e-4)(0.009 - j 1.256637e-4) = 2.249526e-4 - j 6.534513e-6
    times k = 2.083227e-4 - j 4.515494e-6
    gmT = (2.083227e-4 - j 4.515494e-6)(8.163068e-3 - j 1.481920e-3) / 6.883177e-5
        = (1.693861e-6 - j 3.455780e-7) / 6.883177e-5 = 0.0246087 - j 0.00502062 S
    |gmT| = 0.0251156 S, angle = -atan(0.204018) = -11.5311 deg
  8 GHz, w = 5.026548e10 rad/s
    Y_g = 5.0e-5 + j 5.428672e-2, |Y_g|^2 = 2.947051e-3
    k = j 5.026548e-2 (5.0e-5 - j 5.428672e-2) / 2.947051e-3 = 0.925925 + j 0.000853
    Y_c = k (5.0e-5 + j 4.021239e-3) = 4.28669e-5 + j 3.723409e-3
    Z_L = 150 + j 100.5310, |Z_L|^2 = 32606.47, 1/Z_L = 4.600313e-3 - j 3.083160e-3
    Y_x = 1.5e-3 + 4.600313e-3 + 4.28669e-5 + j (-3.083160e-3 + 1.256637e-2 + 3.723409e-3)
        = 6.143180e-3 + j 1.320662e-2, |Y_x|^2 = 2.121535e-4
    (0.025 - j 3.015929e-3)(0.009 - j 1.005310e-3) = 2.219681e-4 - j 5.227610e-5
    times k = 2.055704e-4 - j 4.821446e-5
    gmT = (6.261059e-7 - j 3.011080e-6) / 2.121535e-4 = 0.00295119 - j 0.0141929 S
    |gmT| = 0.0144965 S, angle = -atan(4.809218) = -78.2536 deg
  the midband figures do not depend on L_load and are those of plain_load_2ghz
expected:
  gmt_magnitude: [0.0251156, 0.0144965]
  gmt_phase_deg: [-11.5311, -78.2536]
  gmt_midband: 0.0255102
tolerance: 1.0e-5
