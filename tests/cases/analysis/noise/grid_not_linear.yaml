# an average in dB is the band's average only on an evenly spaced grid
module: noise
function: average_noise_figure
inputs: {frequencies: [1.0e+9, 2.0e+9, 4.0e+9, 8.0e+9], z_source: 50.0, sections: 3,
         current_ratios: [1.0, 0.6666667, 1.3333333], z_gate: 50.0, gate_cutoff: 1.6e+10, r1: 250.0, l1: 3.7e-10,
         r2: 88.0, c_block: 2.0e-11, temperature: 290.0, gamma: 1.0, delta: 0.25, gm_m1: 0.03, cgs_m1: 3.3e-13, gm_tier1: 0.025,
         gm_tier2: 0.018, cgs_tier2: 6.0e-14, z_central: 40.0}
work: |
  steps           1, 2 and 4 GHz; the second differs from the first by 100 %, far past 1.0e-6
expected:
  error: "input frequencies is not a linear grid"
