# the resistors of coefficients_reference; alpha3 is negative, so the cascade compresses
module: linearity
function: iip3
inputs: {s: 3, g1_m1: 0.04, g2_m1: 0.05, g3_m1: -0.2, g1_m3: 0.02, g2_m3: 0.03, g3_m3: -0.1,
         rl: 88, rf: 225, r6: 32}
work: |
  alpha1 = 0.0647769968 A/V and alpha3 = -0.439142556 A/V^3, worked in coefficients_reference
  alpha1 / alpha3 = -0.147507901 V^2
  amplitude = sqrt(4/3 * 0.147507901) = sqrt(0.196677202) = 0.443483034 V peak at the gate line
  power from a matched 50 ohm source = 0.443483034^2 / (2 * 50) = 1.96677202 mW
  IIP3 = 10 log10(1.96677202) = 2.93754021 dBm
derived: >-
  Equations (33) to (35) as in coefficients_reference. Equation (36) is the usual
  sqrt(4/3 |alpha1 / alpha3|), and the dBm figure takes the input as matched to 50 ohm, which the paper does
  not write out.
expected: {amplitude: 0.443483034, iip3_dbm: 2.93754021}
