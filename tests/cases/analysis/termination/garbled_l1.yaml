module: termination
function: worst_reflection
inputs: {r1: 250, r2: 88, l1: "0.37n", c_block: 20.0e-12, frequencies: [1.0e+9, 8.0e+9]}
work: |
  L1 is written with a SPICE suffix, which is not a number here
expected: {error: "input l1 = '0.37n' is not a number"}
