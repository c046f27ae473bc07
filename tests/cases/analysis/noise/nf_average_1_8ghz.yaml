# average noise figure over the two-point linear grid 1 and 8 GHz
module: noise
function: average_noise_figure
inputs:
  frequencies: [1000000000.0, 8000000000.0]
  z_source: 50.0
  sections: 3
  current_ratios: [1.0, 0.6666667, 1.3333333]
  z_gate: 50.0
  gate_cutoff: 16000000000.0
  r1: 250.0
  l1: 3.7e-10
  r2: 88.0
  c_block: 2.0e-11
  temperature: 290.0
  gamma: 1.0
  delta: 0.25
  gm_m1: 0.03
  cgs_m1: 3.3e-13
  gm_tier1: 0.025
  gm_tier2: 0.018
  cgs_tier2: 6.0e-14
  z_central: 40.0
work: |
  grid            1 and 8 GHz, one step of 7 GHz, so the grid is linear
  points          NF(1 GHz) = 3.994728 dB (case nf_1ghz), NF(8 GHz) = 3.651666 dB (case nf_8ghz)
  mean in dB      (3.994728 + 3.651666) / 2 = 3.823197 dB
  note            the mean of the factors would give 10 log10((2.508839 + 2.318284) / 2) = 3.826583 dB, which is not what the bench prints
expected:
  nf_avg_db: 3.823197
  points: 2
tolerance: 1.0e-5
derived: >-
  The printed layout of equations (17) to (22) and (27) was lost, so each share is derived from the plan's
  circuit as the output noise of its sources over that of the source: M1 is the same in every column, the
  tier-2 device is scaled by a_k, R6 and the gate line's RL termination are counted, and the gate line is the
  LC ladder with half sections at both ends. This case works the ladder by image-parameter waves, the tool by
  nodal analysis.
