module: stability
function: factors
inputs:
  frequency: [1.0e+9, 2.0e+9, 3.0e+9]
  s11: [0, 0, 0]
  s12: [0.5, 0.5, 0.5]
  s21: [1, 1, 1]
  s22: [0, 0]
work: |
  three frequencies but two values of s22, so the third point has no s22
expected:
  error: "input s22 has 2 values, not 3"
