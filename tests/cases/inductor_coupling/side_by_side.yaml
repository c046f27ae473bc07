# coupling figures of the earlier study, two equal 3-turn spirals side by side along x, both unrotated
# the gap is the clearance between the outer flats of their drawn metal, so the second origin sits at
# x = outer size + gap
# "200 um" is read as the outer size, flat to flat over the metal:
#   d = 200 - 2 (n - 1)(s + w + 0.01) - 2 w = 200 - 4 * 10.11 - 16 = 143.56 um
# the other reading, d = 200 um (outer 256.44 um), gives k = -0.0424, -0.0263 and -0.0145 at the three gaps,
# 12%, 25% and 45% above the figures
spiral: {w: 8.0, s: 2.1, d: 143.56, turns: 3}
outer_um: 200.0
gaps:
  - {gap_um: 20, coupling: 0.038}
  - {gap_um: 50, coupling: 0.021}
  - {gap_um: 100, coupling: 0.010}
tolerance: 0.15
