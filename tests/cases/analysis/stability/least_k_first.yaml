module: stability
function: factors
derived: >-
  The operators and magnitude bars of equations (38) and (39) were lost in extraction, and only the
  terms, their indices and squares, the factor 2 and the bound 1 can be read. They are completed as
  the two-port stability factor of the S matrix, with delta its determinant, K > 1 and |delta| < 1.
inputs:
  frequency: [1.0e+9, 2.0e+9, 3.0e+9]
  s11: [0, 0.5, 0.8]
  s12: [0.5, "-0.1j", 0.01]
  s21: ["0.6+0.8j", "2j", -1]
  s22: [0, 0, 0.8]
work: |
  K = (1 - |s11|^2 - |s22|^2 + |delta|^2) / (2 |s12 s21|), delta = s11 s22 - s12 s21

  1 GHz: s12 s21 = 0.5 (0.6 + 0.8j) = 0.3 + 0.4j, |s12 s21| = sqrt(0.09 + 0.16) = 0.5
         delta = 0 - (0.3 + 0.4j), |delta| = 0.5
         K = (1 - 0 - 0 + 0.25) / (2 x 0.5) = 1.25 / 1 = 1.25
  2 GHz: s12 s21 = (-0.1j)(2j) = -0.2 j^2 = 0.2
         delta = 0.5 x 0 - 0.2 = -0.2, |delta| = 0.2
         K = (1 - 0.25 - 0 + 0.04) / (2 x 0.2) = 0.79 / 0.4 = 1.975
  3 GHz: s12 s21 = 0.01 x (-1) = -0.01, |s12 s21| = 0.01
         delta = 0.8 x 0.8 + 0.01 = 0.65, |delta|^2 = 0.4225
         K = (1 - 0.64 - 0.64 + 0.4225) / (2 x 0.01) = 0.1425 / 0.02 = 7.125

  least K = 1.25 at 1 GHz (first point), greatest |delta| = 0.65 at 3 GHz (last point)
  K > 1 and |delta| < 1 at all three points, so the two-port is unconditionally stable
expected:
  k: [1.25, 1.975, 7.125]
  delta: [0.5, 0.2, 0.65]
  k_min: 1.25
  k_min_frequency: 1.0e+9
  delta_max: 0.65
  delta_max_frequency: 3.0e+9
  unconditional: true
