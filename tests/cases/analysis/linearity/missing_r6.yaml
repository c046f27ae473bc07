module: linearity
function: coefficients
inputs: {s: 3, g1_m1: 0.04, g2_m1: 0.05, g3_m1: -0.2, g1_m3: 0.02, g2_m3: 0.03, g3_m3: -0.1,
         rl: 88, rf: 225}
work: |
  R6 turns the central-line current into the M3 gate voltage, and it is not given
expected: {error: "input r6 is missing"}
