# the PCell's own default (w 2 um, s 2.1 um, d 15.48 um, 1 turn) and its fixed lEstim and rEstim
inputs: {w: 2.0, s: 2.1, d: 15.48, turns: 1}
arithmetic: |
  spiral          dout = 19.48 um, rho = 4 / 34.96 = 0.11442
                  L = 1.25664e-6 * 17.48e-6 * 0.535 * (ln(2.29 / 0.11442) + 0.19 * 0.01309) = 35.24 pH
  lead pair       l = 31 + 1 = 32 um, pitch 4.1 um, TopMetal2 3 um thick
                  self 19.85 pH, mutual 11.98 pH, 2 (19.85 - 11.98) = 15.75 pH
  model L         35.24 + 15.75 = 50.99 pH, 1.531 times lEstim
  length          8 (sqrt(2) - 1) * 17.48 - (s + w) + 2 * 32 = 57.924 - 4.1 + 64 = 117.824 um
  model R         117.824 / 2 * 0.011 = 0.64803 ohm, 1.122 times rEstim
expected:
  inductance_ph: 33.303
  resistance_mohm: 577.7
  tolerance: 0.15
