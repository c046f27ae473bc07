# equations (9) and (10) from the paper's own column-0 load (Table 2: R3 = 88 ohm, L3 = 1.63 nH),
# with a_k recomputed for S = 3 and M1's gds left out as in the paper
module: gain_cell
function: column_loads
inputs: {rl: 88.0, l_load: 1.63e-9, gds1: 0.0, a: [1.0, 0.6666666667, 1.3333333333]}
work: |
  equation (9)    R4 = a1 R3 = 0.666667 * 88 = 58.6667 ohm,  L4 = 0.666667 * 1.63 = 1.08667 nH
  equation (10)   R5 = a2 R3 = 1.333333 * 88 = 117.333 ohm,  L5 = 1.333333 * 1.63 = 2.17333 nH
  The paper writes 0.67 and 1.49 in (9) and (10) and lists R4 = 59, R5 = 120 ohm, L4 = 1.09 and
  L5 = 1.71 nH in Table 2, so its R5 lies nearer 4/3 (117.3) than 1.49 (131.1).
  with gds1 = 0 the midband gmT follows R exactly: ratios 1, 0.666667, 1.333333,
  and the exact loads equal the scaled ones
expected:
  rl: [88.0, 58.6666667, 117.333333]
  l_load: [1.63e-9, 1.08666667e-9, 2.17333333e-9]
  gmt_ratio: [1.0, 0.6666666667, 1.3333333333]
  rl_exact: [88.0, 58.6666667, 117.333333]
