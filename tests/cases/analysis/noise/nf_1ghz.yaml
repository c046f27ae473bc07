# noise figure of the 3x2 design at 1 GHz, every share written out (round device values near the first budget)
module: noise
function: noise_figure
inputs:
  frequency: 1000000000.0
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
  method          The gate ladder is worked by image-parameter waves: its ends are mid-series points (image
                  impedance ZI), its taps mid-shunt points (Zpi), theta is the phase of one section and half a section
                  lies between each end and its tap. The central line is phase-matched, so the tier-1 output is the sum
                  of a_k V_k e^(j k theta) over the taps.
                  ws  = that sum for 1 V of source EMF = rho ZI / (Zs + ZI) / D e^(-j theta/2) (S + GT e^(-j (2N-1) theta) A)
                  wT  = that sum for 1 V of termination EMF = rho ZI / (ZT + ZI) / D e^(-j (N-1/2) theta) (A + Gs S e^(-j theta))
                  w_m = that sum for 1 A into tap m. Waves f (right) and r (left) leave the tap:
                  f = b (1 + Gs e^(-j (2m+1) theta)) / D, r = b (1 + GT e^(-j (2N-2m-1) theta)) / D, b = Zpi / 2, and
                  w_m = f e^(j m theta) sum(k>=m) a_k                     (forward)
                      + GT f e^(-j (2N-m-1) theta) sum(k>=m) a_k e^(j 2k theta) (returned by the termination)
                      + r e^(-j m theta) sum(k<m) a_k e^(j 2k theta)          (backward)
                      + Gs r e^(-j (m+1) theta) sum(k<m) a_k                (returned by the source)
                  Each share is taken over R = |ws|^2 Zs, the source's output noise over 4kT:
                  FT = |wT|^2 Re ZT / R, Fg1 = sum |w_m|^2 delta (w Cgs1)^2 / gm1 / R, Fd1 = gamma sum a_k^2 / (gm1 R),
                  F6 = 1 / (Zc Gm1^2 R), Fg2 = delta S (w Cgs2)^2 / Gm2 / (Gm1^2 R), Fd2 = gamma / (S Gm2 Zc^2) / (Gm1^2 R)
  ladder          x = f / fc = 1e+09 / 1.6e+10 = 0.0625, theta = 2 asin(x) = 0.1250815 rad
                  sqrt(1 - x^2) = 0.998045, ZI = 49.90225 ohm (ends), Zpi = 50.09794 ohm (taps), rho = sqrt(Zpi / ZI) = 1.001959
  termination     w = 6.283185e+09 rad/s, w L1 = 2.324779 ohm
                  R1 || jwL1 = j2.324779 * 250 / (250 + j2.324779) = 0.02161651 + j2.324578 ohm
                  block 1 / (jwC) = 0 - j7.957747 ohm
                  ZT = 88 + (0.02161651 + j2.324578) + (0 - j7.957747) = 88.02162 - j5.63317 ohm
  reflections     Gs = (Zs - ZI) / (Zs + ZI) = (50 - 49.90225) / (50 + 49.90225) = 0.0009784745
                  GT = (ZT - ZI) / (ZT + ZI) = (38.11937 - j5.63317) / (137.9239 - j5.63317) = 0.2775849 - j0.02950531
                  e^(-j 2N theta) = 0.7313554 - j0.6819966, D = 1 - Gs GT e^(-j 2N theta) = 0.999821 + j0.0002063513
  array           A = sum a_k e^(j 2k theta) = (1 + j0) + (0.6459147 + j0.1650413) + (1.169902 + j0.6396156) = 2.815816 + j0.8046569, S = 3
  source          e^(-j (2N - 1) theta) = 0.8107246 - j0.5854278, S + GT e^(-j (2N - 1) theta) A = 3.735056 - j0.3577581
                  ws = rho ZI / (Zs + ZI) / D e^(-j theta / 2) (S + ...) = 1.001959 * 0.4995108 / (0.999821 + j0.0002063513) * (0.998045 - j0.0625) * (3.735056 - j0.3577581)
                     = 1.854781 - j0.2959744, |ws|^2 = 3.527812
                  R = |ws|^2 Zs = 176.3906 ohm
  RL share        A + Gs S e^(-j theta) = 2.818729 + j0.8042907
                  ZI / (ZT + ZI) = 0.3612076 + j0.01475266
                  wT = rho ZI / (ZT + ZI) / D e^(-j (N - 1/2) theta) (A + ...) = 1.061913 + j0.006224506, |wT|^2 = 1.127698
                  FT = |wT|^2 Re ZT / R = 1.127698 * 88.02162 / 176.3906 = 0.5627386
  tier-1 gate     b = Zpi / 2 = 25.04897 ohm per ampere of gate noise current
    tap 0         f = b (1 + Gs e^(-j 1 theta)) / D = 25.07778 - j0.008234037, r = b (1 + GT e^(-j 5 theta)) / D = 30.25789 - j4.676875
                  forward 75.23333 - j0.02470211, returned 18.43063 - j8.97783, backward 0 + j0, from the source 0 + j0
                  w0 = 93.66396 - j9.002532 ohm, |w0|^2 = 8853.982
    tap 1         f = b (1 + Gs e^(-j 3 theta)) / D = 25.07626 - j0.01415989, r = b (1 + GT e^(-j 3 theta)) / D = 31.25242 - j3.243035
                  forward 49.76424 + j6.22871, returned 13.65354 - j2.62094, backward 30.60367 - j7.116613, from the source 0.02884224 - j0.01064482
                  w1 = 94.0503 - j3.519488 ohm, |w1|^2 = 8857.845
    tap 2         f = b (1 + Gs e^(-j 5 theta)) / D = 25.07333 - j0.01952611, r = b (1 + GT e^(-j 1 theta)) / D = 31.86103 - j1.607619
                  forward 32.3969 + j8.251043, returned 9.330665 + j0.1717729, backward 51.71197 - j10.5169, from the source 0.04738244 - j0.02148213
                  w2 = 93.48692 - j2.115567 ohm, |w2|^2 = 8744.279
                  sum |w_m|^2 = 26456.11 ohm^2, delta (w Cgs1)^2 / gm1 = 0.25 * (0.002073451)^2 / 0.03 = 3.582666e-05 S
                  Fg1 = 26456.11 * 3.582666e-05 / 176.3906 = 0.005373495
  tier-1 channel  sum a_k^2 = 3.222222, Fd1 = gamma sum a_k^2 / (gm1 R) = 1 * 3.222222 / (0.03 * 176.3906) = 0.6089179
  central         Gm1^2 R = 0.025^2 * 176.3906 = 0.1102441 S
  R6              F6 = 1 / (Zc Gm1^2 R) = 1 / (40 * 0.1102441) = 0.2267694
  tier-2 gate     delta S (w Cgs2)^2 / Gm2 = 0.25 * 3 * (0.0003769911)^2 / 0.018 = 5.921763e-06 S, Fg2 = 5.921763e-06 / 0.1102441 = 5.371499e-05
  tier-2 channel  gamma / (S Gm2 Zc^2) = 1 / (3 * 0.018 * 40^2) = 0.01157407 S, Fd2 = 0.01157407 / 0.1102441 = 0.1049858
  factor          F = 1 + 0.5627386 + 0.005373495 + 0.6089179 + 0.2267694 + 5.371499e-05 + 0.1049858 = 2.508839
                  NF = 10 log10(2.508839) = 3.994728 dB
expected:
  termination: 0.5627386
  tier1_gate: 0.005373495
  tier1_channel: 0.6089179
  central_termination: 0.2267694
  tier2_gate: 5.371499e-05
  tier2_channel: 0.1049858
  factor: 2.508839
  nf_db: 3.994728
tolerance: 1.0e-5
derived: >-
  The printed layout of equations (17) to (22) and (27) was lost, so each share is derived from the plan's
  circuit as the output noise of its sources over that of the source: M1 is the same in every column, the
  tier-2 device is scaled by a_k, R6 and the gate line's RL termination are counted, and the gate line is the
  LC ladder with half sections at both ends. This case works the ladder by image-parameter waves, the tool by
  nodal analysis.
