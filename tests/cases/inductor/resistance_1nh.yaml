# DC resistance of the 1 nH spiral from its drawn centre line, TopMetal2 0.011 and TopMetal1 0.018 ohm/sq,
# TopVia2 1.1 ohm a cut (parasitics/itf/sg13g2_typ.itf)
inputs: {w: 8.0, s: 2.1, d: 112.0, turns: 2}
arithmetic: |
  crossover       x_cross = GridFix(8/sqrt(2) + 2.1/2) = GridFix(6.70685) = 6.705 um
                  x_via = 6.705 + GridFix(0.4143 * 2.1) + 0.02 = 6.705 + 0.870 + 0.02 = 7.595 um
                  half width at the via centres X = 7.595 + 4 = 11.595 um
  turns           centre-line diameters d + w = 120 um and d + 2 (s + w + 0.01) + w = 140.22 um
                  octagon perimeters 8 (sqrt(2) - 1) * 120 = 397.645 um, * 140.22 = 464.648 um, sum 862.293 um
  TopMetal2       862.293 - lead gap (s + w = 10.1) - crossover lanes (4 X = 46.38)
                  + overpass (2 X + (sqrt(2) - 1)(w + s) = 23.19 + 4.184 = 27.374) = 833.187 um
                  833.187 / 8 = 104.148 sq * 0.011 = 1.14563 ohm
  TopMetal1       leads 2 * (31 + 4 + 10.1) = 90.2 um, underpass 27.374 um, 117.574 um
                  117.574 / 8 = 14.697 sq * 0.018 = 0.26454 ohm
  TopVia2         floor((8 + 0.06) / 1.96) = 4, so 16 cuts an array, 1.1 / 16 = 0.06875 ohm
                  4 arrays in series (two leads, two crossover ends) = 0.27500 ohm
  total           1.14563 + 0.26454 + 0.27500 = 1.68517 ohm
expected:
  resistance_ohm: 1.68517
  tolerance: 0.05
