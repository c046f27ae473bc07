# inductor_minD for two turns: GridFix((GridFix(w/sqrt(2) + s/2) + GridFix(0.4143 s) + 0.02 + w) * 2 (1 + sqrt(2)) + 0.01)
#   = GridFix((2.460 + 0.870 + 0.02 + 2) * 4.8284271 + 0.01) = GridFix(25.84208) = 25.84 um
at: {w: 2.0, s: 2.1, d: 25.84, turns: 2}
past: {w: 2.0, s: 2.1, d: 25.83, turns: 2}
message: "d = 25.83 um is under the minimum 25.84 um"
