# four columns, S = 3
module: taper
function: coefficients
inputs: {columns: 4, s: 3}
work: |
  equation (3)   a0 = 3 / 3 = 1
                 a1 = (3 - 1) / 3 = 0.666667
                 a2 = (3 - 1 - 0.666667) / 3 = 1.333333 / 3 = 0.444444
  equation (7)   a3 = 3 - 1 - 0.666667 - 0.444444 = 0.888889
  equation (4)   b0 = 1, b1 = 1 / 0.666667 = 1.5, b2 = 1 / 0.444444 = 2.25
  equation (8)   b3 = 3 / 0.888889 = 3.375
  check (5)      1 + 0.666667 + 0.444444 + 0.888889 = 3
expected:
  a: [1.0, 0.6666666667, 0.4444444444, 0.8888888889]
  b: [1.0, 1.5, 2.25, 3.375]
