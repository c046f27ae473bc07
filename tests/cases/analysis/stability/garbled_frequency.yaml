module: stability
function: factors
inputs:
  frequency: ["1 GHz"]
  s11: [0]
  s12: [0.5]
  s21: [1]
  s22: [0]
work: |
  "1 GHz" carries its unit in the text, and frequencies are given in Hz as numbers
expected:
  error: "input frequency is not a list of numbers"
