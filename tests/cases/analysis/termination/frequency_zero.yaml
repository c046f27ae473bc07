module: termination
function: worst_reflection
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequencies: [0, 1.0e+9, 8.0e+9]}
work: |
  the block has no finite impedance at 0 Hz
expected: {error: "input frequencies holds a value that is not above 0"}
