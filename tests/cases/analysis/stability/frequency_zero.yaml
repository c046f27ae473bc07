module: stability
function: factors
inputs:
  frequency: [0, 1.0e+9]
  s11: [0, 0.5]
  s12: [0.5, "-0.1j"]
  s21: ["0.6+0.8j", "2j"]
  s22: [0, 0]
work: |
  0 Hz is the lowest frequency allowed
  0 Hz: |s12 s21| = |0.3 + 0.4j| = 0.5, |delta| = 0.5, K = 1.25 / 1 = 1.25
  1 GHz: s12 s21 = 0.2, |delta| = 0.2, K = (1 - 0.25 + 0.04) / 0.4 = 1.975
  least K = 1.25 at 0 Hz
expected:
  k: [1.25, 1.975]
  k_min: 1.25
  k_min_frequency: 0.0
