# the same tapered DA with its reverse end matched in its own section impedance
module: matrix
function: ideal_amplifier
inputs: {z_gate: 50.0, tau: 25.0e-12, z_drain: [112.5, 75.0, 50.0], reverse: matched,
         gm: [0.0266666667, 0.0133333333, 0.02], frequency: [1.0e+8]}
work: |
  far below the cutoff the drain line is one node between the reverse resistor and the output
  load, 112.5 || 50 = 112.5 * 50 / 162.5 = 34.6153846 ohm
  S21 = S gm (112.5 || 50) = 3 * 0.02 * 34.6153846 = 2.07692308
  so a matched reverse end costs 20 log10(3 / 2.0769) = 3.19 dB of the open end's gain
expected: {s21_magnitude: [2.07692308]}
tolerance: 1.0e-3
