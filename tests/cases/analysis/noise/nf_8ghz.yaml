# noise figure of the 3x2 design at 8 GHz, every share written out (round device values near the first budget)
module: noise
function: noise_figure
inputs:
  frequency: 8000000000.0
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
  ladder          x = f / fc = 8e+09 / 1.6e+10 = 0.5, theta = 2 asin(x) = 1.047198 rad
                  sqrt(1 - x^2) = 0.8660254, ZI = 43.30127 ohm (ends), Zpi = 57.73503 ohm (taps), rho = sqrt(Zpi / ZI) = 1.154701
  termination     w = 5.026548e+10 rad/s, w L1 = 18.59823 ohm
                  R1 || jwL1 = j18.59823 * 250 / (250 + j18.59823) = 1.375961 + j18.49587 ohm
                  block 1 / (jwC) = 0 - j0.9947184 ohm
                  ZT = 88 + (1.375961 + j18.49587) + (0 - j0.9947184) = 89.37596 + j17.50115 ohm
  reflections     Gs = (Zs - ZI) / (Zs + ZI) = (50 - 43.30127) / (50 + 43.30127) = 0.07179677
                  GT = (ZT - ZI) / (ZT + ZI) = (46.07469 + j17.50115) / (132.6772 + j17.50115) = 0.3584321 + j0.08462775
                  e^(-j 2N theta) = 1 + j0, D = 1 - Gs GT e^(-j 2N theta) = 0.9742657 - j0.006075999
  array           A = sum a_k e^(j 2k theta) = (1 + j0) + (-0.3333334 + j0.5773503) + (-0.6666666 - j1.154701) = 0 - j0.5773502, S = 3
  source          e^(-j (2N - 1) theta) = 0.5 + j0.8660254, S + GT e^(-j (2N - 1) theta) A = 3.203646 - j0.06115654
                  ws = rho ZI / (Zs + ZI) / D e^(-j theta / 2) (S + ...) = 1.154701 * 0.4641016 / (0.9742657 - j0.006075999) * (0.8660254 - j0.5) * (3.203646 - j0.06115654)
                     = 1.514888 - j0.9007735, |ws|^2 = 3.106279
                  R = |ws|^2 Zs = 155.3139 ohm
  RL share        A + Gs S e^(-j theta) = 0.1076952 - j0.7638837
                  ZI / (ZT + ZI) = 0.320784 - j0.04231388
                  wT = rho ZI / (ZT + ZI) / D e^(-j (N - 1/2) theta) (A + ...) = -0.1517786 + j0.253927, |wT|^2 = 0.08751569
                  FT = |wT|^2 Re ZT / R = 0.08751569 * 89.37596 / 155.3139 = 0.05036122
  tier-1 gate     b = Zpi / 2 = 28.86751 ohm per ampere of gate noise current
    tap 0         f = b (1 + Gs e^(-j 1 theta)) / D = 30.70399 - j1.650845, r = b (1 + GT e^(-j 5 theta)) / D = 32.70217 + j10.6552
                  forward 92.11196 - j4.952535, returned 6.151782 - j2.213938, backward 0 + j0, from the source 0 + j0
                  w0 = 98.26374 - j7.166473 ohm, |w0|^2 = 9707.121
    tap 1         f = b (1 + Gs e^(-j 3 theta)) / D = 27.50161 + j0.1715135, r = b (1 + GT e^(-j 3 theta)) / D = 19.02457 - j2.388875
                  forward 27.20454 + j47.8057, returned 11.22216 - j3.293952, backward 7.443458 - j17.6702, from the source -0.8314864 - j1.09715
                  w1 = 45.03867 + j25.7444 ohm, |w1|^2 = 2691.256
    tap 2         f = b (1 + Gs e^(-j 5 theta)) / D = 30.68101 + j2.033672, r = b (1 + GT e^(-j 1 theta)) / D = 37.15987 - j7.711984
                  forward -22.80229 + j34.07159, returned 3.376796 + j14.71651, backward -0.4854616 - j33.46672, from the source -4.446598 + j0.9228259
                  w2 = -24.35755 + j16.24421 ohm, |w2|^2 = 857.1645
                  sum |w_m|^2 = 13255.54 ohm^2, delta (w Cgs1)^2 / gm1 = 0.25 * (0.01658761)^2 / 0.03 = 0.002292906 S
                  Fg1 = 13255.54 * 0.002292906 / 155.3139 = 0.1956922
  tier-1 channel  sum a_k^2 = 3.222222, Fd1 = gamma sum a_k^2 / (gm1 R) = 1 * 3.222222 / (0.03 * 155.3139) = 0.6915504
  central         Gm1^2 R = 0.025^2 * 155.3139 = 0.09707121 S
  R6              F6 = 1 / (Zc Gm1^2 R) = 1 / (40 * 0.09707121) = 0.2575429
  tier-2 gate     delta S (w Cgs2)^2 / Gm2 = 0.25 * 3 * (0.003015929)^2 / 0.018 = 0.0003789928 S, Fg2 = 0.0003789928 / 0.09707121 = 0.003904276
  tier-2 channel  gamma / (S Gm2 Zc^2) = 1 / (3 * 0.018 * 40^2) = 0.01157407 S, Fd2 = 0.01157407 / 0.09707121 = 0.1192328
  factor          F = 1 + 0.05036122 + 0.1956922 + 0.6915504 + 0.2575429 + 0.003904276 + 0.1192328 = 2.318284
                  NF = 10 log10(2.318284) = 3.651666 dB
expected:
  termination: 0.05036122
  tier1_gate: 0.1956922
  tier1_channel: 0.6915504
  central_termination: 0.2575429
  tier2_gate: 0.003904276
  tier2_channel: 0.1192328
  factor: 2.318284
  nf_db: 3.651666
tolerance: 1.0e-5
derived: >-
  The printed layout of equations (17) to (22) and (27) was lost, so each share is derived from the plan's
  circuit as the output noise of its sources over that of the source: M1 is the same in every column, the
  tier-2 device is scaled by a_k, R6 and the gate line's RL termination are counted, and the gate line is the
  LC ladder with half sections at both ends. This case works the ladder by image-parameter waves, the tool by
  nodal analysis.
