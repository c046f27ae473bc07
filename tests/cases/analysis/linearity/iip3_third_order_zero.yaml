# both devices exactly linear: no third-order term, so no intercept
module: linearity
function: iip3
inputs: {s: 3, g1_m1: 0.04, g2_m1: 0, g3_m1: 0, g1_m3: 0.02, g2_m3: 0, g3_m3: 0,
         rl: 88, rf: 225, r6: 32}
work: |
  alpha3 = S (g1_m3 k * 0 + 2 g2_m3 k^2 g1_m1 * 0 + 0 * k^3 g1_m1^3) = 0, and sqrt(4/3 |alpha1 / 0|) has no value
expected: {error: "alpha3 is zero"}
