# three columns with S = 2, a smaller total current
module: taper
function: coefficients
inputs: {columns: 3, s: 2}
work: |
  equation (3)   a0 = 2 / 2 = 1,  a1 = (2 - 1) / 2 = 0.5
  equation (7)   a2 = 2 - 1 - 0.5 = 0.5
  equation (4)   b0 = 1,  b1 = 1 / 0.5 = 2
  equation (8)   b2 = 2 / 0.5 = 4
  Table 1 belongs to S = 3 only, so nothing printed is compared here.
expected:
  a: [1.0, 0.5, 0.5]
  b: [1.0, 2.0, 4.0]
