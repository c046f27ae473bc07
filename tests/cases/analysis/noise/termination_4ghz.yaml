# share of the gate line's RL termination (R1 = 250, L1 = 0.37 nH, R2 = 88, 20 pF block) at 4 GHz
module: noise
function: termination_share
inputs:
  frequency: 4000000000.0
  z_source: 50.0
  sections: 3
  current_ratios: [1.0, 0.6666667, 1.3333333]
  z_gate: 50.0
  gate_cutoff: 16000000000.0
  r1: 250.0
  l1: 3.7e-10
  r2: 88.0
  c_block: 2.0e-11
work: |
  method          The gate ladder is worked by image-parameter waves: its ends are mid-series points (image
                  impedance ZI), its taps mid-shunt points (Zpi), theta is the phase of one section and half a section
                  lies between each end and its tap. The central line is phase-matched, so the tier-1 output is the sum
                  of a_k V_k e^(j k theta) over the taps.
                  ws  = that sum for 1 V of source EMF = rho ZI / (Zs + ZI) / D e^(-j theta/2) (S + GT e^(-j (2N-1) theta) A)
                  wT  = that sum for 1 V of termination EMF = rho ZI / (ZT + ZI) / D e^(-j (N-1/2) theta) (A + Gs S e^(-j theta))
                  FT = |wT|^2 Re ZT / (|ws|^2 Zs), the termination's output noise over the source's
  ladder          x = f / fc = 4e+09 / 1.6e+10 = 0.25, theta = 2 asin(x) = 0.5053605 rad
                  sqrt(1 - x^2) = 0.9682458, ZI = 48.41229 ohm (ends), Zpi = 51.63978 ohm (taps), rho = sqrt(Zpi / ZI) = 1.032796
  termination     w = 2.513274e+10 rad/s, w L1 = 9.299114 ohm
                  R1 || jwL1 = j9.299114 * 250 / (250 + j9.299114) = 0.3454162 + j9.286266 ohm
                  block 1 / (jwC) = 0 - j1.989437 ohm
                  ZT = 88 + (0.3454162 + j9.286266) + (0 - j1.989437) = 88.34542 + j7.296829 ohm
  reflections     Gs = (Zs - ZI) / (Zs + ZI) = (50 - 48.41229) / (50 + 48.41229) = 0.01613323
                  GT = (ZT - ZI) / (ZT + ZI) = (39.93312 + j7.296829) / (136.7577 + j7.296829) = 0.2940089 + j0.03766878
                  e^(-j 2N theta) = -0.9940186 - j0.1092113, D = 1 - Gs GT e^(-j 2N theta) = 1.004649 + j0.001122108
  array           A = sum a_k e^(j 2k theta) = (1 + j0) + (0.3541667 + j0.5648101) + (-0.5807292 + j1.200221) = 0.7734375 + j1.765031, S = 3
  source          e^(-j (2N - 1) theta) = -0.8168945 - j0.5767871, S + GT e^(-j (2N - 1) theta) A = 3.184672 - j0.5405263
                  ws = rho ZI / (Zs + ZI) / D e^(-j theta / 2) (S + ...) = 1.032796 * 0.4919334 / (1.004649 + j0.001122108) * (0.9682458 - j0.25) * (3.184672 - j0.5405263)
                     = 1.490312 - j0.6689719, |ws|^2 = 2.668554
                  R = |ws|^2 Zs = 133.4277 ohm
  RL share        A + Gs S e^(-j theta) = 0.8157873 + j1.7416
                  ZI / (ZT + ZI) = 0.3529955 - j0.01883439
                  wT = rho ZI / (ZT + ZI) / D e^(-j (N - 1/2) theta) (A + ...) = 0.6869547 - j0.1286185, |wT|^2 = 0.4884494
                  FT = |wT|^2 Re ZT / R = 0.4884494 * 88.34542 / 133.4277 = 0.3234131
  reflection      against Zg = 50 ohm, (ZT - Zg) / (ZT + Zg) = (38.34542 + j7.296829) / (138.3454 + j7.296829) = 0.2791768 + j0.03801878, |.| = 0.2817537
expected:
  resistance: 88.34542
  reactance: 7.296829
  reflection: 0.2817537
  share: 0.3234131
tolerance: 1.0e-5
derived: >-
  Section 3-4 gives the termination's effect only in words (the noise it sends into the line is cut by its
  mismatch), so the share is derived: the termination's Nyquist noise and the source's, each carried along the
  gate ladder to the phase-matched sum of the tier-1 currents. Worked here by image-parameter waves.
