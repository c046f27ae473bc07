# a bus lead of gate_line between two spirals, as a straight TopMetal1 bar (Grover):
# L = 2e-7 H/m * l * (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l))
#   = 2e-7 * 164.385e-6 * (ln(32.877) + 0.50049 + 0.020278)
#   = 2e-7 * 164.385e-6 * (3.49277 + 0.50049 + 0.02028) = 131.95 pH
lead:
  net: gate_1
  layer: TopMetal1
  length_um: 164.385
  width_um: 8.0
  thickness_um: 2.0
expected_pH: 131.95
tolerance: 0.05
