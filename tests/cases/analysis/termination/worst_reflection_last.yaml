# inside the band the worst match is at the top, the last point of the grid
module: termination
function: worst_reflection
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequencies: [1.0e+9, 4.0e+9, 8.0e+9]}
work: |
  1 GHz    |gamma| = 0.278251161 (reflection_1ghz)
  4 GHz    Z = 88.3454162 + j 7.29682921 (impedance_4ghz)
           |gamma| = sqrt(38.3454162^2 + 7.29682921^2) / sqrt(138.3454162^2 + 7.29682921^2)
                   = sqrt(1470.3710 + 53.2437) / sqrt(19139.4542 + 53.2437) = 39.033507 / 138.537713 = 0.281753654
  8 GHz    |gamma| = 0.306755593 (reflection_8ghz)
  greatest 0.306755593 at 8e+9 Hz
derived: >-
  Equation (37) is read from the paper. The series block is not in the paper. It comes from the plan, which
  returns the termination to vss through 20 pF or more so that the gate line keeps its bias, and it adds
  -1 / (w C) to the reactance of equation (37).
expected: {gamma_magnitude: 0.306755593, frequency: 8.0e+9}
