module: stability
function: factors
inputs:
  frequency: [4.0e+9]
  s11: [0.5]
  s12: [0.5]
  s21: [1]
  s22: [0]
work: |
  s12 s21 = 0.5, delta = 0.5 x 0 - 0.5 = -0.5, |delta| = 0.5
  K = (1 - 0.25 - 0 + 0.25) / (2 x 0.5) = 1 / 1 = 1
  K > 1 does not hold at K = 1, so the two-port is not unconditionally stable
expected:
  k_min: 1.0
  delta_max: 0.5
  unconditional: false
tolerance: 1.0e-12
