# gate-line section of about 1 nH (50 ohm, 398 fF): current-sheet model against the segment summation
inputs: {w: 8.0, s: 2.1, d: 112.0, turns: 2}
arithmetic: |
  outer diameter  dout = d + 2 (n - 1)(s + w + 0.01) + 2 w = 112 + 20.22 + 16 = 148.22 um
  fill ratio      rho = (148.22 - 112) / (148.22 + 112) = 36.22 / 260.22 = 0.13919
  spiral          L = mu0 n^2 davg c1/2 (ln(c2/rho) + c4 rho^2)
                    = 1.25664e-6 * 4 * 130.11e-6 * 0.535 * (ln(16.452) + 0.19 * 0.019374)
                    = 3.49892e-10 * (2.80047 + 0.00368) = 981.15 pH
  lead pair       l = 31 + w/2 + (n - 1)(w + s) = 45.1 um, pitch w + s = 10.1 um, TopMetal1 2 um thick
                  self   = 2e-7 * 45.1e-6 * (ln(90.2 / 10) + 0.50049 + 10 / 135.3) = 9.02e-12 * 2.77384 = 25.02 pH
                  mutual = 9.02e-12 * (asinh(45.1 / 10.1) - sqrt(1 + (10.1 / 45.1)^2) + 10.1 / 45.1)
                         = 9.02e-12 * (2.20184 - 1.02477 + 0.22395) = 12.64 pH
                  2 (25.02 - 12.64) = 24.77 pH
  model           981.15 + 24.77 = 1005.9 pH
  summation       926.1 pH (inductance_check), model / summation = 1.086
expected:
  inductance_ph: 1005.9
  tolerance: 0.005
  check_tolerance: 0.10
