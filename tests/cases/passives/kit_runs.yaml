# kit devices run in ngspice against the Python values; w and l in um as the design file gives them
resistors:
  - {device: rppd, w: 4.0, l: 1.0}
  - {device: rppd, w: 1.0, l: 3.6}
  - {device: rppd, w: 2.0, l: 1.66}
  - {device: rppd, w: 4.0, l: 1.085}
  - {device: rhigh, w: 0.5, l: 7.0}
temperatures: [-40.0, 27.0, 85.0, 125.0]
corners:
  resistors:
    - {device: rppd, w: 2.0, l: 1.66}
    - {device: rhigh, w: 0.5, l: 7.0}
  names: [res_bcs, res_wcs]
  temperature: 27.0
# 10 mV keeps the body far from velocity saturation (ecrit = 1000 V/um) and depletion
drive_v: 0.01
resistance_tolerance: 0.005
end_capacitance:
  device: rppd
  w: 1.0
  l: 3.6
  frequency: 1.0e+9
  tolerance: 0.05
capacitors:
  sides: [[26.0, 26.0], [36.5, 36.5], [116.0, 116.0]]
  temperatures: [27.0, 125.0]
  frequency: 1.0e+8
  tolerance: 0.005
  resistance_tolerance: 0.01
