# the PCell's minimum space, Smin = 2.1 um
at: {w: 2.0, s: 2.1, d: 15.48, turns: 1}
past: {w: 2.0, s: 2.09, d: 15.48, turns: 1}
message: "s = 2.09 um is under the minimum 2.1 um"
