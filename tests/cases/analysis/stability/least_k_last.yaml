module: stability
function: factors
derived: >-
  The operators and magnitude bars of equations (38) and (39) were lost in extraction, and only the
  terms, their indices and squares, the factor 2 and the bound 1 can be read. They are completed as
  the two-port stability factor of the S matrix, with delta its determinant, K > 1 and |delta| < 1.
inputs:
  frequency: [1.0e+9, 2.0e+9, 3.0e+9]
  s11: [0.8, 0.5, 0]
  s12: [0.01, "-0.1j", 0.5]
  s21: [-1, "2j", "0.6+0.8j"]
  s22: [0.8, 0, 0]
work: |
  the three points of least_k_first in the reverse order on the same frequencies

  1 GHz: |s12 s21| = 0.01, delta = 0.64 + 0.01 = 0.65
         K = (1 - 0.64 - 0.64 + 0.4225) / 0.02 = 0.1425 / 0.02 = 7.125
  2 GHz: s12 s21 = (-0.1j)(2j) = 0.2, delta = -0.2
         K = (1 - 0.25 + 0.04) / 0.4 = 0.79 / 0.4 = 1.975
  3 GHz: s12 s21 = 0.3 + 0.4j, |s12 s21| = 0.5, |delta| = 0.5
         K = (1 + 0.25) / 1 = 1.25

  least K = 1.25 at 3 GHz (last point), greatest |delta| = 0.65 at 1 GHz (first point)
expected:
  k: [7.125, 1.975, 1.25]
  delta: [0.65, 0.2, 0.5]
  k_min: 1.25
  k_min_frequency: 3.0e+9
  delta_max: 0.65
  delta_max_frequency: 1.0e+9
  unconditional: true
