# a 3 um track of about 1.4 nH: current-sheet model against the segment summation
# the current-sheet expression has no metal thickness, so it reads high for narrow tracks
inputs: {w: 3.0, s: 2.1, d: 130.0, turns: 2}
found: {inductance_ph: 1382.5, summation_ph: 1227.3, ratio: 1.126}
expected: {check_tolerance: 0.10}
