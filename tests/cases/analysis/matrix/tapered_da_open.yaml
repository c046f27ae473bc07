# tapered DA of ideal transconductors, a = 4/3, 2/3, 1 from the reverse end, synchronous lines, open reverse end
module: matrix
function: ideal_amplifier
inputs: {z_gate: 50.0, tau: 25.0e-12, z_drain: [112.5, 75.0, 50.0], reverse: open,
         gm: [0.0266666667, 0.0133333333, 0.02], frequency: [1.0e+8]}
work: |
  the taper b = 9/4, 3/2, 1 with Z0 = 50 gives node impedances 112.5, 75 and 50 ohm
  with the reverse end open every column's current goes forward into the 50 ohm output
  S = 4/3 + 2/3 + 1 = 3
  S21 = S gm Z0 = 3 * 0.02 * 50 = 3.0, equation (13) with R_L = Z0
expected: {s21_magnitude: [3.0]}
tolerance: 1.0e-3
