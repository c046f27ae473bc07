# the PCell's minimum width, Wmin = 2 um
at: {w: 2.0, s: 2.1, d: 15.48, turns: 1}
past: {w: 1.99, s: 2.1, d: 15.48, turns: 1}
message: "w = 1.99 um is under the minimum 2 um"
