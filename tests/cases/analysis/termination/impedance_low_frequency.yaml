# at 100 MHz L1 all but shorts R1, so the real part sits at R2 while the block sets the reactance
module: termination
function: impedance
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequency: 1.0e+8}
work: |
  w = 2 pi * 1e+8 = 6.28318531e+8 rad/s, w L1 = 0.232477856 ohm, (w L1)^2 = 0.0540459537 ohm^2
  real part = 88 + 0.0540459537 * 250 / 62500.0540 = 88 + 0.000216184 = 88.0002162 ohm
  equation (37) reactance = 0.232477856 * 62500 / 62500.0540 = 0.232477655 ohm
  block = -1 / (6.28318531e+8 * 20e-12) = -79.5774715 ohm
  reactance = 0.232477655 - 79.5774715 = -79.3449939 ohm
derived: >-
  Equation (37) is read from the paper. The series block is not in the paper. It comes from the plan, which
  returns the termination to vss through 20 pF or more so that the gate line keeps its bias, and it adds
  -1 / (w C) to the reactance of equation (37).
expected: {resistance: 88.0002162, reactance: -79.3449939}
