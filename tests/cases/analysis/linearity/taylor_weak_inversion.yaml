# an exponential drain current, i = 10 uA exp((vgs - 0.3) / 35 mV), sampled every 2 mV around 0.3 V
module: linearity
function: taylor
inputs:
  vgs: [0.294, 0.296, 0.298, 0.300, 0.302, 0.304, 0.306]
  id: [8.4246044162e-06, 8.9200306145e-06, 9.4445913699e-06, 1.0000000000e-05, 1.0588070577e-05,
       1.1210723855e-05, 1.1869993540e-05]
  bias: 0.3
work: |
  Taylor terms of I exp(x / nVt) at x = 0, with I = 10 uA and nVt = 35 mV
    g1 = I / nVt = 2.85714286e-4 A/V
    g2 = I / (2 nVt^2) = 4.08163265e-3 A/V^2
    g3 = I / (6 nVt^3) = 3.88726919e-2 A/V^3
    c4 = I / (24 nVt^4) = 0.277662085 A/V^4, c5 = I / (120 nVt^5) = 1.58664049 A/V^5
  the points are x = j h, h = 2 mV, j = -3 .. 3, so sum j^2 = 28, j^4 = 196, j^6 = 1588, j^8 = 13636
  a least-squares cubic takes the x^4 term into g2 and the x^5 term into g1 and g3
    x^4 on {1, x^2}: slope = sum (j^2 - 4)(j^4 - 28) / sum (j^2 - 4)^2 = 804 / 84 = 9.5714286 h^2
    x^5 on {x, x^3}: [28 196; 196 1588] [a; b] = [1588; 13636], determinant 6048
                     a = (1588 * 1588 - 196 * 13636) / 6048 = -24.952381 h^4
                     b = (28 * 13636 - 196 * 1588) / 6048 = 11.666667 h^2
  fitted terms (x^6 and above are left out; they move g2 and g3 by about 3.0e-6 of their value)
    g1 = 2.85714286e-4 + 1.58664049 * -24.952381 * 1.6e-11 = 2.85713652e-4
    g2 = 4.08163265e-3 + 0.277662085 * 9.5714286 * 4.0e-6 = 4.09226314e-3
    g3 = 3.88726919e-2 + 1.58664049 * 11.666667 * 4.0e-6 = 3.89467352e-2
tolerance: 1.0e-5
expected: {g1: 2.85713652e-4, g2: 4.09226314e-3, g3: 3.89467352e-2}
