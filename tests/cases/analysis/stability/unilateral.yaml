module: stability
function: factors
inputs:
  frequency: [1.0e+9, 2.0e+9]
  s11: [0, 0]
  s12: [0.5, 0]
  s21: [1, 1]
  s22: [0, 0]
work: |
  at 2 GHz s12 s21 = 0 x 1 = 0, so 2 |s12 s21| = 0 and K has no finite value
expected:
  error: "s12 \\* s21 is zero at 2000000000.0 Hz"
