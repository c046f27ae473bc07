# cascaded_cell at 2 GHz with a plain resistive load, figures of the size of the first budget
module: gain_cell
function: transconductance
inputs:
  gm1: 25.0e-3
  gds1: 1.5e-3
  gm2: 9.0e-3
  rl: 150.0
  l_load: 0.0
  c_drain: 250.0e-15
  cgd1: 60.0e-15
  c_gate2: 80.0e-15
  cgd2: 20.0e-15
  cc: 1.0e-12
  rb: 20.0e+3
  frequency: [2.0e+9]
derived: >
  Equations (11) and (12) could not be read, and the paper's cell has a feedback branch that
  cascaded_cell lacks, so gmT is written from the nodal equations of cascaded_cell: KCL at M1's
  drain x and at M2's gate g2, with the output held at AC ground and M1's gate driven by v_in.
work: |
  w = 2 pi 2e9 = 1.256637e10 rad/s
  gate node       Y_g = 1/RB + jw (CC + Cg2) = 5.0e-5 + j 1.256637e10 * 1.08e-12 = 5.0e-5 + j 1.357168e-2 S
  coupling        k = jw CC / Y_g = j 1.256637e-2 / (5.0e-5 + j 1.357168e-2)
                    = (1.256637e-2 * 1.357168e-2 + j 1.256637e-2 * 5.0e-5) / (5.0e-5^2 + 1.357168e-2^2)
                    = (1.705468e-4 + j 6.283185e-7) / 1.841930e-4 = 0.925915 + j 0.003411
  load of CC      Y_c = k (1/RB + jw Cg2) = (0.925915 + j 0.003411)(5.0e-5 + j 1.005310e-3)
                      = 4.28665e-5 + j 9.31000e-4 S
  drain node      Y_x = gds1 + 1/RL + jw Cdrain + Y_c
                      = 1.5e-3 + 6.666667e-3 + 4.28665e-5 + j (3.141593e-3 + 9.31000e-4)
                      = 8.209533e-3 + j 4.072593e-3 S
  numerator       (gm1 - jw Cgd1)(gm2 - jw Cgd2) = (0.025 - j 7.539822e-4)(0.009 - j 2.513274e-4)
                      = 2.25e-4 - 1.894963e-7 - j (6.283185e-6 + 6.785840e-6) = 2.248105e-4 - j 1.306902e-5
                  times k = 2.081995e-4 - j 1.133395e-5
  gmT             = (2.081995e-4 - j 1.133395e-5) / (8.209533e-3 + j 4.072593e-3)
                  |Y_x|^2 = 6.739644e-5 + 1.658601e-5 = 8.398245e-5
                  = (1.663062e-6 - j 9.409585e-7) / 8.398245e-5 = 0.0198025 - j 0.0112042 S
                  |gmT| = sqrt(0.0198025^2 + 0.0112042^2) = 0.0227524 S, angle = -atan(0.565799) = -29.501 deg
  midband         R = 1 / (1.5e-3 + 1/150) = 1 / 8.166667e-3 = 122.449 ohm
                  c = 1 / (1 + 0.08) = 0.925926
                  gmT0 = 25e-3 * 9e-3 * 122.449 * 0.925926 = 2.75510e-2 * 0.925926 = 0.0255102 S
  load pole       CC in series with Cg2 = 1e-12 * 80e-15 / 1.08e-12 = 74.074 fF, node total 324.074 fF
                  f_p = 1 / (2 pi * 122.449 * 324.074e-15) = 1 / 2.49333e-10 = 4.01070 GHz
  coupling corner f_c = 1 / (2 pi * 20e3 * 1.08e-12) = 1 / 1.357168e-7 = 7.36828 MHz
expected:
  gmt_magnitude: [0.0227524]
  gmt_phase_deg: [-29.501]
  gmt_midband: 0.0255102
  load: 122.449
  coupling: 0.925926
  load_pole_hz: 4.01070e+9
  coupling_corner_hz: 7.36828e+6
tolerance: 1.0e-5
