module: termination
function: impedance
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequency: 8.0e+9}
work: |
  w = 2 pi * 8e+9 = 5.02654825e+10 rad/s
  w L1 = 5.02654825e+10 * 0.37e-9 = 18.5982285 ohm, (w L1)^2 = 345.894104 ohm^2
  R1^2 + (w L1)^2 = 62500 + 345.894104 = 62845.8941
  real part = 88 + 345.894104 * 250 / 62845.8941 = 88 + 86473.5260 / 62845.8941 = 88 + 1.37596142 = 89.3759614 ohm
  equation (37) reactance = 18.5982285 * 62500 / 62845.8941 = 18.4958667 ohm
  block = -1 / (5.02654825e+10 * 20e-12) = -1 / 1.00530965 = -0.994718394 ohm
  reactance = 18.4958667 - 0.994718394 = 17.5011483 ohm
derived: >-
  Equation (37) is read from the paper. The series block is not in the paper. It comes from the plan, which
  returns the termination to vss through 20 pF or more so that the gate line keeps its bias, and it adds
  -1 / (w C) to the reactance of equation (37).
expected: {resistance: 89.3759614, rl_reactance: 18.4958667, block_reactance: -0.994718394, reactance: 17.5011483}
