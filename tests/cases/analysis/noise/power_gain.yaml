# available power gains of the two tiers, equations (24) to (26), with the case values of nf_1ghz
module: noise
function: power_gain
inputs: {current_ratios: [1.0, 0.6666667, 1.3333333], gm_tier1: 0.025, gm_tier2: 0.018, z_gate: 50.0, z_central: 40.0,
         z_output: 50.0}
work: |
  ratio sum       S = 1 + 0.6666667 + 1.3333333 = 3
  tier 1, (25)    G1 = S^2 Gm1^2 Zp1 Zp2 = 9 * 6.25e-4 * 50 * 40 = 11.25
  tier 2, (26)    G2 = S^2 Gm2^2 Zp2 Zp3 = 9 * 3.24e-4 * 40 * 50 = 5.832
  total, (24)     GT = G1 G2 = 11.25 * 5.832 = 65.61, 10 log10(65.61) = 18.16970 dB
expected:
  ratio_sum: 3.0
  g1: 11.25
  g2: 5.832
  gt: 65.61
  gt_db: 18.16970
