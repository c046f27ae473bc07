module: termination
function: reflection
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequency: 8.0e+9}
work: |
  Z = 89.3759614 + j 17.5011483 ohm, worked in impedance_8ghz
  gamma = (39.3759614 + j 17.5011483) / (139.3759614 + j 17.5011483)
  |Z + 50|^2 = 139.3759614^2 + 17.5011483^2 = 19425.6587 + 306.2902 = 19731.9488
  real part = (39.3759614 * 139.3759614 + 17.5011483^2) / 19731.9488 = (5488.0625 + 306.2902) / 19731.9488 = 0.293653340
  imag part = 17.5011483 * (139.3759614 - 39.3759614) / 19731.9488 = 1750.11483 / 19731.9488 = 0.0886944746
  |gamma| = sqrt(0.293653340^2 + 0.0886944746^2) = sqrt(0.0862323 + 0.00786671) = 0.306755593
  20 log10(0.306755593) = -10.2641502 dB
derived: >-
  Equation (37) is read from the paper. The series block is not in the paper. It comes from the plan, which
  returns the termination to vss through 20 pF or more so that the gate line keeps its bias, and it adds
  -1 / (w C) to the reactance of equation (37).
expected: {gamma_real: 0.293653340, gamma_imag: 0.0886944746, gamma_magnitude: 0.306755593, reflection_db: -10.2641502}
