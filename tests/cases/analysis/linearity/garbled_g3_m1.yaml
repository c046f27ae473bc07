module: linearity
function: iip3
inputs: {s: 3, g1_m1: 0.04, g2_m1: 0.05, g3_m1: "-0.2 A/V3", g1_m3: 0.02, g2_m3: 0.03, g3_m3: -0.1,
         rl: 88, rf: 225, r6: 32}
work: |
  g3_m1 carries its unit in the string, so it is not a number
expected: {error: "input g3_m1 = '-0.2 A/V3' is not a number"}
