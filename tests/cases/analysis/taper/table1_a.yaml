# Table 1, row a_k: the 3x2 matrix, N = 3 columns, S = 3
module: taper
function: coefficients
inputs: {columns: 3, s: 3}
work: |
  equation (3), k = 0     a0 = (S - 0) / S = 3 / 3 = 1
  equation (3), k = 1     a1 = (S - a0) / S = (3 - 1) / 3 = 2/3 = 0.666667
  equation (7), k = N-1   a2 = S - a0 - a1 = 3 - 1 - 0.666667 = 4/3 = 1.333333
  check (5)               a0 + a1 + a2 = 1 + 0.666667 + 1.333333 = 3 = S
  Table 1 prints 1, 0.67, 1.49. 0.67 is 2/3 rounded. 1.49 is 1/0.67 and does not meet (5)
  (1 + 0.67 + 1.49 = 3.16), so the printed a2 is listed with its difference:
                          1.49 - 1.333333 = 0.156667
expected:
  a: [1.0, 0.6666666667, 1.3333333333]
  printed_a2: 1.49
  printed_a2_difference: 0.1566666667
