module: termination
function: reflection
inputs: {r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequency: 1.0e+9}
work: |
  R1 is not given, so the network is not defined
expected: {error: "input r1 is missing"}
