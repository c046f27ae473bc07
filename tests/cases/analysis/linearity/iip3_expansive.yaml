# Rf = 0 at its limit, so the whole M1 current reaches the central line; the second-order
# interaction outweighs both third-order terms and alpha3 comes out positive
module: linearity
function: iip3
inputs: {s: 3, g1_m1: 0.015, g2_m1: 0.02, g3_m1: -0.05, g1_m3: 0.015, g2_m3: 0.04, g3_m3: -0.03,
         rl: 100, rf: 0, r6: 30}
work: |
  k = S R6 RL / (RL + Rf) = 3 * 30 * 100 / 100 = 90 ohm, k^2 = 8100, k^3 = 729000
  alpha1 = 3 * 0.015 * 90 * 0.015 = 0.06075 A/V
  alpha2 = 3 * (0.015 * 90 * 0.02 + 0.04 * 8100 * 0.015^2) = 3 * (0.027 + 0.0729) = 0.2997 A/V^2
  alpha3 = 3 * (0.015 * 90 * -0.05 + 2 * 0.04 * 8100 * 0.015 * 0.02 - 0.03 * 729000 * 0.015^3)
         = 3 * (-0.0675 + 0.1944 - 0.07381125) = 0.15926625 A/V^3
  alpha1 / alpha3 = 0.381436745 V^2
  amplitude = sqrt(4/3 * 0.381436745) = 0.713149582 V peak
  power = 0.713149582^2 / 100 = 5.08582327 mW, IIP3 = 10 log10(5.08582327) = 7.06361264 dBm
derived: >-
  Equations (33) to (35) rebuilt as in coefficients_reference; with Rf = 0 the fraction RL / (RL + Rf) is 1
  whichever way equation (31) is read.
expected: {alpha1: 0.06075, alpha2: 0.2997, alpha3: 0.15926625, amplitude: 0.713149582, iip3_dbm: 7.06361264}
