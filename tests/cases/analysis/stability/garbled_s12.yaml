module: stability
function: factors
inputs:
  frequency: [1.0e+9]
  s11: [0]
  s12: ["0.1+zj"]
  s21: [1]
  s22: [0]
work: |
  "0.1+zj" is not a complex number, so the call must name s12
expected:
  error: "input s12 is not a list of numbers"
