module: stability
function: factors
inputs:
  frequency: [4.0e+9]
  s11: [0]
  s12: [1.001]
  s21: [1]
  s22: [0]
work: |
  s12 s21 = 1.001, delta = 0 - 1.001, |delta| = 1.001
  K = (1 + 1.001^2) / (2 x 1.001) = (1 + 1.002001) / 2.002 = 1 + 0.000001 / 2.002 = 1.0000004995005
  K > 1 holds but |delta| < 1 does not, so the two-port is not unconditionally stable
expected:
  k_min: 1.0000004995005
  delta_max: 1.001
  unconditional: false
tolerance: 1.0e-12
