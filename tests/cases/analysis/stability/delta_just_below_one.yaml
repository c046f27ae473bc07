module: stability
function: factors
inputs:
  frequency: [4.0e+9]
  s11: [0]
  s12: [0.999]
  s21: [1]
  s22: [0]
work: |
  s12 s21 = 0.999, |delta| = 0.999
  K = (1 + 0.999^2) / (2 x 0.999) = (1 + 0.998001) / 1.998 = 1 + 0.000001 / 1.998 = 1.0000005005005
  K > 1 and |delta| < 1, so the two-port is unconditionally stable
expected:
  k_min: 1.0000005005005
  delta_max: 0.999
  unconditional: true
tolerance: 1.0e-12
