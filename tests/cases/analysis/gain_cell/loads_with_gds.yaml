# the same scaling with M1's output conductance in parallel with RL
module: gain_cell
function: column_loads
inputs: {rl: 150.0, l_load: 0.0, gds1: 1.5e-3, a: [1.0, 0.6666666667, 1.3333333333]}
derived: >
  The corrected loads rl_exact are not in the paper. They follow from the midband gmT of
  cascaded_cell, which is proportional to RL in parallel with 1/gds1.
work: |
  unit column     R0 = 1 / (1.5e-3 + 1/150) = 1 / 8.166667e-3 = 122.449 ohm
  equations (9), (10)   RL = 150, 100, 200 ohm
    a = 2/3:  1 / (1.5e-3 + 1/100) = 1 / 11.5e-3 = 86.9565 ohm, ratio 86.9565 / 122.449 = 0.710145
    a = 4/3:  1 / (1.5e-3 + 1/200) = 1 / 6.5e-3  = 153.846 ohm, ratio 153.846 / 122.449 = 1.256410
    so the paper's rule misses the column ratio by +6.5% and -5.8%
  exact loads     RL_k = 1 / (1 / (a_k R0) - gds1)
    a = 1:    1 / (8.166667e-3 - 1.5e-3) = 150 ohm
    a = 2/3:  a R0 = 81.6327, 1 / 81.6327 = 12.25e-3, 1 / (12.25e-3 - 1.5e-3) = 93.0233 ohm
    a = 4/3:  a R0 = 163.265, 1 / 163.265 = 6.125e-3, 1 / (6.125e-3 - 1.5e-3) = 216.216 ohm
expected:
  rl: [150.0, 100.0, 200.0]
  gmt_ratio: [1.0, 0.710145, 1.256410]
  rl_exact: [150.0, 93.0233, 216.216]
tolerance: 1.0e-5
