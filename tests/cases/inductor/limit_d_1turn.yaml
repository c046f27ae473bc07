# inductor_minD for one turn: GridFix((s + 2 w)(1 + sqrt(2))/2 + 2 * 0.01) * 2
#   = GridFix(6.1 * 1.2071068 + 0.02) * 2 = GridFix(7.38335) * 2 = 7.380 * 2 = 14.76 um
at: {w: 2.0, s: 2.1, d: 14.76, turns: 1}
past: {w: 2.0, s: 2.1, d: 14.75, turns: 1}
message: "d = 14.75 um is under the minimum 14.76 um"
