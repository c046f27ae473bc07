module: stability
function: factors
inputs:
  frequency: [4.0e+9]
  s11: [0.4999]
  s12: [0.5]
  s21: [1]
  s22: [0]
work: |
  |s11|^2 = 0.4999^2 = 0.24990001
  s12 s21 = 0.5, |delta| = 0.5
  K = (1 - 0.24990001 + 0.25) / (2 x 0.5) = 1.00009999
  K > 1 and |delta| < 1, so the two-port is unconditionally stable
expected:
  k_min: 1.00009999
  delta_max: 0.5
  unconditional: true
tolerance: 1.0e-12
