# gate and drain noise of one M1 at 8 GHz and 290 K, equations (15) and (16)
# (15) is printed without van der Ziel's factor 1/5, so delta here carries it (long channel: 4/3 / 5 = 0.267)
module: noise
function: device_noise
inputs: {temperature: 290.0, frequency: 8.0e+9, gamma: 1.0, delta: 0.25, gm: 0.03, cgs: 3.3e-13}
work: |
  thermal         4kT = 4 * 1.380649e-23 * 290 = 1.601553e-20 J
  gate, (15)      w Cgs = 2 pi * 8e+9 * 330.0e-15 = 5.026548e+10 * 3.3e-13 = 0.01658761 S
                  delta (w Cgs)^2 / gm = 0.25 * 2.751488e-4 / 0.03 = 2.292906e-3 S
                  ig^2 / df = 1.601553e-20 * 2.292906e-3 = 3.672211e-23 A^2/Hz
  drain, (16)     id^2 / df = 4kT gamma gm = 1.601553e-20 * 1 * 0.03 = 4.804659e-22 A^2/Hz
expected:
  gate_current: 3.672211e-23
  drain_current: 4.804659e-22
tolerance: 1.0e-6
