# inductor_minD for three or more turns: GridFix(((GridFix(w/sqrt(2) + s/2) + GridFix(0.4143 s)) * 2 + 2 s + 4 w)(1 + sqrt(2)))
#   = GridFix(((4.585 + 0.870) * 2 + 4.2 + 20) * 2.4142136) = GridFix(84.76304) = 84.76 um
at: {w: 5.0, s: 2.1, d: 84.76, turns: 3}
past: {w: 5.0, s: 2.1, d: 84.75, turns: 3}
message: "d = 84.75 um is under the minimum 84.76 um"
