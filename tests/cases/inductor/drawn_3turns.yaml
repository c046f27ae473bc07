# three turns, the leads moved out past the crossovers and a second crossover at the bottom; centre line 1162.78 um
inputs: {w: 5.0, s: 2.1, d: 90.0, turns: 3}
tolerance: {length: 0.05, area: 0.01, perimeter: 0.01}
