# shunt capacitance that cartis.extract writes for the spiral of spiral_test, against a hand calculation
cell: spiral_test
geometry: {w: 8.0, s: 2.1, d: 112.0, nr_r: 2}
work: |
  An octagon whose flats are D apart has a perimeter of 8 D tan(22.5 deg) = 3.3137 D.
  Centre line of turn 1: D = d + w = 120 um, length 397.6 um.
  Centre line of turn 2: D = 120 + 2 (w + s) = 140.2 um, length 464.6 um.
  Two leads of 31 um each: 62 um. Total about 924 um, all counted as TopMetal2.
  Area = 924 x 8 = 7392 um2, edge = 2 x 924 = 1848 um.
  TopMetal2 to substrate: 3.233 aF/um2 and 31.175 aF/um.
  C = 7392 x 3.233 + 1848 x 31.175 = 23.9 + 57.6 = 81.5 fF.
expected_fF: 81.5
tolerance: 0.20
