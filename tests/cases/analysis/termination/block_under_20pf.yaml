module: termination
function: impedance
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 19.99e-12, frequency: 1.0e+9}
work: |
  the plan asks for 20 pF or more in the block, and 19.99 pF is under it
expected: {error: "input c_block = 1.999e-11 must be at least 2e-11"}
