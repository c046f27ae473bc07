# a 5 um track of about 0.94 nH: current-sheet model against the segment summation
# the current-sheet expression has no metal thickness, so it reads high for narrow tracks
inputs: {w: 5.0, s: 2.1, d: 100.0, turns: 2}
found: {inductance_ph: 944.2, summation_ph: 851.9, ratio: 1.108}
expected: {check_tolerance: 0.10}
