# the paper's R1 = 250 ohm, R2 = 88 ohm and L1 = 0.37 nH (Table 2), with the smallest block the plan allows
module: termination
function: impedance
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequency: 1.0e+9}
work: |
  w = 2 pi * 1e+9 = 6.28318531e+9 rad/s
  w L1 = 6.28318531e+9 * 0.37e-9 = 2.32477856 ohm, (w L1)^2 = 5.40459537 ohm^2
  R1^2 + (w L1)^2 = 62500 + 5.40459537 = 62505.4046
  real part = R2 + (w L1)^2 R1 / (R1^2 + (w L1)^2) = 88 + 5.40459537 * 250 / 62505.4046 = 88 + 0.0216165 = 88.0216165 ohm
  equation (37) reactance = w L1 R1^2 / (R1^2 + (w L1)^2) = 2.32477856 * 62500 / 62505.4046 = 2.32457755 ohm
  block = -1 / (6.28318531e+9 * 20e-12) = -1 / 0.125663706 = -7.95774715 ohm
  reactance = 2.32457755 - 7.95774715 = -5.63316960 ohm
derived: >-
  Equation (37) is read from the paper. The series block is not in the paper. It comes from the plan, which
  returns the termination to vss through 20 pF or more so that the gate line keeps its bias, and it adds
  -1 / (w C) to the reactance of equation (37).
expected: {resistance: 88.0216165, rl_reactance: 2.32457755, block_reactance: -7.95774715, reactance: -5.63316960}
