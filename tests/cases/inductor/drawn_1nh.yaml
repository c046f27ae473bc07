# two turns, TopMetal1 leads and one crossover at the top; centre line 950.76 um
inputs: {w: 8.0, s: 2.1, d: 112.0, turns: 2}
tolerance: {length: 0.05, area: 0.01, perimeter: 0.01}
