module: termination
function: reflection
inputs: {r1: 250, r2: 88, l1: 0.37e-9, c_block: 20.0e-12, frequency: 1.0e+9}
work: |
  Z = 88.0216165 - j 5.63316960 ohm, worked in impedance_1ghz
  gamma = (Z - 50) / (Z + 50) = (38.0216165 - j 5.63316960) / (138.0216165 - j 5.63316960)
  |Z + 50|^2 = 138.0216165^2 + 5.63316960^2 = 19049.9666 + 31.7326 = 19081.6992
  real part = (38.0216165 * 138.0216165 + 5.63316960^2) / 19081.6992 = (5247.80497 + 31.7326) / 19081.6992 = 0.276680683
  imag part = -5.63316960 * (138.0216165 - 38.0216165) / 19081.6992 = -563.316960 / 19081.6992 = -0.0295213206
  |gamma| = sqrt(0.276680683^2 + 0.0295213206^2) = sqrt(0.0765522 + 0.00087151) = 0.278251161
  20 log10(0.278251161) = -11.1112603 dB
derived: >-
  Equation (37) is read from the paper. The series block is not in the paper. It comes from the plan, which
  returns the termination to vss through 20 pF or more so that the gate line keeps its bias, and it adds
  -1 / (w C) to the reactance of equation (37).
expected: {gamma_real: 0.276680683, gamma_imag: -0.0295213206, gamma_magnitude: 0.278251161, reflection_db: -11.1112603}
