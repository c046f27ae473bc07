module: stability
function: factors
inputs:
  frequency: [-1.0, 1.0e+9]
  s11: [0, 0]
  s12: [0.5, 0.5]
  s21: [1, 1]
  s22: [0, 0]
work: |
  -1 Hz lies just past the lowest frequency allowed (0 Hz, see frequency_zero)
expected:
  error: "input frequency holds -1.0 Hz"
