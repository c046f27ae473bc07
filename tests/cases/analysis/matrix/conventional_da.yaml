# conventional DA: three equal ideal transconductors on uniform 50 ohm lines, both ends matched
module: matrix
function: ideal_amplifier
inputs: {z_gate: 50.0, tau: 25.0e-12, z_drain: [50.0, 50.0, 50.0], reverse: matched, gm: [0.02, 0.02, 0.02],
         frequency: [1.0e+8]}
work: |
  every gate sees the incident wave V+, and each cell's current gm V+ meets Z0 / 2 at its node,
  so half of it travels forward
  S21 = N gm Z0 / 2 = 3 * 0.02 * 50 / 2 = 1.5
derived: the textbook gain of a conventional DA with synchronous lines, at a frequency far below the cutoff
expected: {s21_magnitude: [1.5]}
tolerance: 1.0e-3
