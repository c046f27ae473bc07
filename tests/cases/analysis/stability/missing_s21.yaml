module: stability
function: factors
inputs:
  frequency: [1.0e+9]
  s11: [0]
  s12: [0.5]
  s22: [0]
work: |
  s21 is not given, so K has no denominator and the call must name s21
expected:
  error: "input s21 is missing"
