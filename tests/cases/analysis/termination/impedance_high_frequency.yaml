# far above the knee R1 / (2 pi L1) = 107.5 GHz the real part reaches R1 + R2 = 338 ohm
module: termination
function: impedance
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequency: 1.0e+13}
work: |
  w = 2 pi * 1e+13 = 6.28318531e+13 rad/s, w L1 = 23247.7856 ohm, (w L1)^2 = 5.40459537e+8 ohm^2
  R1^2 + (w L1)^2 = 62500 + 5.40459537e+8 = 5.40522037e+8
  real part = 88 + 5.40459537e+8 * 250 / 5.40522037e+8 = 88 + 249.971093 = 337.971093 ohm
  equation (37) reactance = 23247.7856 * 62500 / 5.40522037e+8 = 2.68811723 ohm
  block = -1 / (6.28318531e+13 * 20e-12) = -0.000795775 ohm
  reactance = 2.68811723 - 0.000795775 = 2.68732146 ohm
derived: >-
  Equation (37) is read from the paper. The series block is not in the paper. It comes from the plan, which
  returns the termination to vss through 20 pF or more so that the gate line keeps its bias, and it adds
  -1 / (w C) to the reactance of equation (37).
expected: {resistance: 337.971093, reactance: 2.68732146}
