# the block's reactance at 100 MHz gives the worst match, at the first point of the grid
module: termination
function: worst_reflection
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequencies: [1.0e+8, 1.0e+9, 8.0e+9]}
work: |
  100 MHz  Z = 88.0002162 - j 79.3449939 (impedance_low_frequency)
           gamma = (38.0002162 - j 79.3449939) / (138.0002162 - j 79.3449939)
           |gamma| = sqrt(38.0002162^2 + 79.3449939^2) / sqrt(138.0002162^2 + 79.3449939^2)
                   = sqrt(1444.0164 + 6295.6281) / sqrt(19044.0597 + 6295.6281) = 87.975249 / 159.184446 = 0.552662347
  1 GHz    |gamma| = 0.278251161 (reflection_1ghz)
  8 GHz    |gamma| = 0.306755593 (reflection_8ghz)
  greatest 0.552662347 at 1e+8 Hz
derived: >-
  Equation (37) is read from the paper. The series block is not in the paper. It comes from the plan, which
  returns the termination to vss through 20 pF or more so that the gate line keeps its bias, and it adds
  -1 / (w C) to the reactance of equation (37).
expected: {gamma_magnitude: 0.552662347, frequency: 1.0e+8}
