# PCell default: one turn with its TopMetal2 leads; centre line 117.82 um
inputs: {w: 2.0, s: 2.1, d: 15.48, turns: 1}
tolerance: {length: 0.05, area: 0.01, perimeter: 0.01}
