module: stability
function: factors
inputs:
  frequency: [1.0e+9, 2.0e+9, 2.0e+9]
  s11: [0, 0, 0]
  s12: [0.5, 0.5, 0.5]
  s21: [1, 1, 1]
  s22: [0, 0, 0]
work: |
  2 GHz appears twice, so the frequencies do not increase and the point where a least K
  occurs would be ambiguous
expected:
  error: "input frequency must increase, but 2000000000.0 Hz follows 2000000000.0 Hz"
