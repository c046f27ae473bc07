# two columns, S = 3: only the first column follows (3) and (4)
module: taper
function: coefficients
inputs: {columns: 2, s: 3}
work: |
  equation (3), k = 0     a0 = 3 / 3 = 1,  equation (4)  b0 = 1 / 1 = 1
  equation (7), k = 1     a1 = S - a0 = 3 - 1 = 2
  equation (8), k = 1     b1 = S / a1 = 3 / 2 = 1.5
expected:
  a: [1.0, 2.0]
  b: [1.0, 1.5]
