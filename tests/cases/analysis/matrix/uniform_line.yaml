# four ideal 50 ohm LC sections with half sections at both ends, between 50 ohm ports
module: matrix
function: ideal_amplifier
inputs: {z_gate: 50.0, tau: 25.0e-12, z_drain: [50.0, 50.0, 50.0, 50.0], reverse: open, gm: [],
         frequency: [1.0e+8, 1.0e+9]}
work: |
  each node holds C = tau / Z = 25 ps / 50 = 0.5 pF and L = Z tau = 1.25 nH around it
  cutoff fc = 1 / (pi tau) = 12.73 GHz, so at 1 GHz the section phase 2 asin(f / fc) = 0.15724 rad
  differs from w tau = 0.15708 rad by 0.1%
  summed delay 4 tau = 100 ps, phase of S21 = -360 f 4 tau
    0.1 GHz: -360 * 1e8 * 1e-10 = -3.6 degrees
    1 GHz:   -360 * 1e9 * 1e-10 = -36.0 degrees
  the line is matched, so |S21| = 1
expected: {s21_phase_deg: [-3.6, -36.0], s21_magnitude: [1.0, 1.0]}
tolerance: 2.0e-3
