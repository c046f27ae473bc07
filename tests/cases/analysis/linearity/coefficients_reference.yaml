# tier-1 and tier-2 resistors of the paper's Table 2 (RL = R3 = 88 ohm, Rf = 225 ohm, R6 = 32 ohm)
module: linearity
function: coefficients
inputs: {s: 3, g1_m1: 0.04, g2_m1: 0.05, g3_m1: -0.2, g1_m3: 0.02, g2_m3: 0.03, g3_m3: -0.1,
         rl: 88, rf: 225, r6: 32}
work: |
  share of the M1 current reaching the central line   RL / (RL + Rf) = 88 / 313 = 0.281150160
  M3 gate voltage per unit of the M1 polynomial       k = S R6 RL / (RL + Rf) = 3 * 32 * 0.281150160 = 26.9904153 ohm
                                                      k^2 = 728.482520, k^3 = 19662.0458
  alpha1 = S g1_m3 k g1_m1 = 3 * 0.02 * 26.9904153 * 0.04 = 0.0647769968 A/V
  alpha2 = S (g1_m3 k g2_m1 + g2_m3 k^2 g1_m1^2)
         = 3 * (0.02 * 26.9904153 * 0.05 + 0.03 * 728.482520 * 0.0016)
         = 3 * (0.0269904153 + 0.0349671610) = 0.185872729 A/V^2
  alpha3 = S (g1_m3 k g3_m1 + 2 g2_m3 k^2 g1_m1 g2_m1 + g3_m3 k^3 g1_m1^3)
         = 3 * (0.02 * 26.9904153 * -0.2 + 2 * 0.03 * 728.482520 * 0.04 * 0.05 - 0.1 * 19662.0458 * 6.4e-5)
         = 3 * (-0.107961661 + 0.0874179024 - 0.125837093) = -0.439142556 A/V^3
derived: >-
  The sense of the fraction in equation (31) is lost in the extracted text. It is taken as RL / (RL + Rf),
  the share of the M1 current that the cell's load divides off towards the central line, which is the
  low-frequency limit of equation (11) for a large g_m2. Equations (33) to (35) were then rebuilt by putting
  equation (31) into (30) and (29), as the paper says it does, and they match every symbol that survived.
expected: {alpha1: 0.0647769968, alpha2: 0.185872729, alpha3: -0.439142556}
