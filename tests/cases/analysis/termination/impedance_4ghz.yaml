module: termination
function: impedance
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequency: 4.0e+9}
work: |
  w = 2 pi * 4e+9 = 2.51327412e+10 rad/s
  w L1 = 2.51327412e+10 * 0.37e-9 = 9.29911425 ohm, (w L1)^2 = 86.4735259 ohm^2
  R1^2 + (w L1)^2 = 62500 + 86.4735259 = 62586.4735
  real part = 88 + 86.4735259 * 250 / 62586.4735 = 88 + 21618.3815 / 62586.4735 = 88 + 0.345416194 = 88.3454162 ohm
  equation (37) reactance = 9.29911425 * 62500 / 62586.4735 = 9.28626600 ohm
  block = -1 / (2.51327412e+10 * 20e-12) = -1 / 0.502654825 = -1.98943679 ohm
  reactance = 9.28626600 - 1.98943679 = 7.29682921 ohm
derived: >-
  Equation (37) is read from the paper. The series block is not in the paper. It comes from the plan, which
  returns the termination to vss through 20 pF or more so that the gate line keeps its bias, and it adds
  -1 / (w C) to the reactance of equation (37).
expected: {resistance: 88.3454162, rl_reactance: 9.28626600, block_reactance: -1.98943679, reactance: 7.29682921}
