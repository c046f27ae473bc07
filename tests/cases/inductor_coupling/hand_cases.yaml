# closed forms (Grover, "Inductance Calculations: Working Formulas and Tables") against the summation that
# mutual_inductance uses; coordinates in um, current from the first point to the last of each polyline
cases:
  - name: parallel_pair
    first: [[0, 0], [100, 0]]
    second: [[0, 20], [100, 20]]
    mutual_ph: 29.853
    arithmetic: |
      two equal parallel filaments, l = 100 um, distance d = 20 um, same direction
      M = mu0/(2 pi) l (asinh(l/d) - sqrt(1 + (d/l)^2) + d/l)
        = 2e-7 * 100e-6 * (asinh(5) - sqrt(1.04) + 0.2)
        = 2e-11 * (2.312438 - 1.019804 + 0.2) = 2e-11 * 1.492634 = 29.853 pH
  - name: antiparallel_pair
    first: [[0, 0], [100, 0]]
    second: [[100, 20], [0, 20]]
    mutual_ph: -29.853
    arithmetic: |
      the pair above with the second current reversed, so the same magnitude with a negative sign
  - name: squares_side_by_side
    first: [[0, 0], [100, 0], [100, 100], [0, 100], [0, 0]]
    second: [[150, 0], [250, 0], [250, 100], [150, 100], [150, 0]]
    mutual_ph: -4.3977
    arithmetic: |
      two coplanar squares, side a = 100 um, centres D = 150 um apart along x (gap g = 50 um),
      both counter-clockwise; in units of mu0/(2 pi) um = 2e-13 H
      aligned parallel sides, P(x) = a asinh(a/x) - sqrt(a^2 + x^2) + x
        P(150) = 62.51451 - 180.27756 + 150 = 32.23695   left-left and right-right, same direction
        P(250) = 39.00353 - 269.25824 + 250 = 19.74529   outer pair, opposite direction
        P(50)  = 144.36355 - 111.80340 + 50 = 82.56015   inner pair, opposite direction
      collinear sides (bottom-bottom and top-top, same direction), each
        C = ((2a + g) ln(2a + g) - 2 (a + g) ln(a + g) + g ln g)/2
          = (1380.36523 - 1503.19059 + 195.60115)/2 = 36.38790
      offset sides (bottom-top and top-bottom, opposite direction, distance a), each
        F(x) = x asinh(x/a) - sqrt(x^2 + a^2)
        F(250) = 411.80779 - 269.25824 = 142.54955
        F(150) = 179.21448 - 180.27756 = -1.06308
        F(50)  = 24.06059 - 111.80340 = -87.74281
        Q = (F(250) - 2 F(150) + F(50))/2 = 56.93290/2 = 28.46645
      M = 2 P(150) - P(250) - P(50) + 2 C - 2 Q
        = 64.47390 - 19.74529 - 82.56015 + 72.77579 - 56.93290 = -21.98865
        = -21.98865 * 2e-13 = -4.3977 pH
tolerance: 0.01
