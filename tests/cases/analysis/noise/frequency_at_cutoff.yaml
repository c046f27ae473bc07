# the gate ladder passes nothing at its cutoff, so the frequency must lie below it
module: noise
function: termination_share
inputs: {frequency: 1.6e+10, z_source: 50.0, sections: 3, current_ratios: [1.0, 0.6666667, 1.3333333], z_gate: 50.0,
         gate_cutoff: 1.6e+10, r1: 250.0, l1: 3.7e-10, r2: 88.0, c_block: 2.0e-11}
work: |
  frequency       16 GHz is not below gate_cutoff = 16 GHz, so theta = 2 asin(1) has no line behind it
expected:
  error: "input frequency = 16000000000.0 must be below 16000000000.0"
