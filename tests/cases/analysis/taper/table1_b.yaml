# Table 1, row b_k: the 3x2 matrix, N = 3 columns, S = 3
module: taper
function: coefficients
inputs: {columns: 3, s: 3}
work: |
  a0 = 1, a1 = 2/3, a2 = 4/3 (row a_k)
  equation (4), k = 0     b0 = 1 / a0 = 1
  equation (4), k = 1     b1 = 1 / a1 = 3/2 = 1.5
  equation (8), k = N-1   b2 = S / a2 = 3 / (4/3) = 9/4 = 2.25
  Table 1 prints 1, 1.5, 2.25, which agree.
  check, equal voltage on every section (in units of I0 Z0):
    section 0 carries S = 3 at b0 = 1          -> 3
    section 1 carries S - a0 = 2 at b1 = 1.5   -> 3
    section 2 carries a2 = 4/3 at b2 = 2.25    -> 3
expected:
  b: [1.0, 1.5, 2.25]
