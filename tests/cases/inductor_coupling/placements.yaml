# one spiral placed by every KLayout transformation (rotation in degrees, mirror at the x axis first)
spiral: {w: 8.0, s: 2.1, d: 143.56, turns: 3}
placements:
  - [100, -50, 0, false]
  - [100, -50, 90, false]
  - [100, -50, 180, false]
  - [100, -50, 270, false]
  - [100, -50, 0, true]
  - [100, -50, 90, true]
  - [100, -50, 180, true]
  - [100, -50, 270, true]
# the LA and LB labels sit at the pin centres, 1 um along the lead from the pin edge where the centre line starts
label_um: 1.0
tolerance_um: 0.01
