# Coupling of the drawn spirals

The spirals of each line couple through their fields. This study puts every pair of spirals within a line into the DA's netlist as a K element, with k computed from the drawn layout, and runs the rf bench at three corners with the drawn k and with every k scaled up. The change of least S21 (1 to 8 GHz) against the netlist without K sets a bound for each pair (design review E7), held in `design/coupling_bounds.toml`. `tests/test_coupling.py` computes k of every pair from `build/gds` and holds it under its bound.

## Couplings

k and M come from `cartis.inductor.coupling` (segment summation, current from LA to LB in both spirals). The positions, orientations and PCell parameters of the spirals are read with the klayout module from `build/gds/gate_line.gds`, `central_line.gds` and `output_line.gds` (built at 15:18 on the day of the study). The GDS is read rather than the floorplan, because the floorplan places only the chain spirals. The termination's L1 and the choke are placed by the layout scripts, and the choke is mirrored. Each chain spiral is named by its floorplan centre and must carry the schematic's parameters, and an end spiral is named by its parameters. The chain pairs agree with the floorplan's `couplings()` to 1e-9.

| Line | First | Second | M (pH) | k | Bound on abs(k) |
|---|---|---|---|---|---|
| gate_line | gate_l0 | gate_l1 | -4.38 | -0.00393 | 0.018 |
| gate_line | gate_l0 | gate_l2 | -0.49 | -0.00044 | 0.0021 |
| gate_line | gate_l0 | gate_l3 | -0.04 | -0.000055 | 0.00025 |
| gate_line | gate_l0 | term_l1 | -0.03 | -0.000032 | 0.00015 |
| gate_line | gate_l1 | gate_l2 | -13.52 | -0.00856 | 0.04 |
| gate_line | gate_l1 | gate_l3 | -0.49 | -0.00044 | 0.0021 |
| gate_line | gate_l1 | term_l1 | -0.25 | -0.00020 | 0.00095 |
| gate_line | gate_l2 | gate_l3 | -4.38 | -0.00393 | 0.018 |
| gate_line | gate_l2 | term_l1 | -1.01 | -0.00082 | 0.0038 |
| gate_line | gate_l3 | term_l1 | -5.19 | -0.00597 | 0.028 |
| central_line | central_l1 | central_l2 | -4.73 | -0.00207 | 0.0098 |
| central_line | central_l1 | central_l3 | -0.23 | -0.00016 | 0.00074 |
| central_line | central_l2 | central_l3 | -1.61 | -0.00139 | 0.0065 |
| output_line | out_l0 | out_l1 | -16.25 | -0.00804 | 0.038 |
| output_line | out_l0 | out_l2 | -1.63 | -0.00099 | 0.0046 |
| output_line | out_l0 | out_l3 | -0.11 | -0.00011 | 0.00051 |
| output_line | out_l0 | choke | +0.40 | +0.00013 | 0.0006 |
| output_line | out_l1 | out_l2 | -19.48 | -0.00914 | 0.043 |
| output_line | out_l1 | out_l3 | -0.47 | -0.00035 | 0.0016 |
| output_line | out_l1 | choke | +1.18 | +0.00029 | 0.0013 |
| output_line | out_l2 | out_l3 | -4.26 | -0.00387 | 0.018 |
| output_line | out_l2 | choke | +4.72 | +0.00143 | 0.0068 |
| output_line | out_l3 | choke | +13.68 | +0.00659 | 0.031 |

Pairs across lines are not computed, because the top layout that places the three lines does not exist yet. Their bounds come with the top.

## Runs

The netlist is `build/netlist/matrix_da.spice` as built before the large MIM caps of the lines were split into units, which changes nothing at RF. Every pair is one K line at the top level, on the flattened name of the spiral's inductor under the rf bench's `xdut` (for example `l.xdut.xgate_line.xgate_l0.l1`), with the drawn sign. The inductor2 subcircuit holds a single inductor, L1, from LA to LB.

`signoff sim` keeps no element outside a `.subckt` of the netlist it is given, and ngspice resolves a K inside a subcircuit only against the inductors of that subcircuit. The study therefore runs ngspice on a deck of its own: the header that `signoff sim` writes at the corner (typical passives, seed 1), the inductor2 library, the netlist with its K lines, and the body of `benches/rf.sp`, with the kit's `.spiceinit` and one thread. Without K this deck gives the least S21 of `signoff sim signoff/matrix_da.toml rf --samples 0` on the same netlist to all printed digits at the three corners.

| Case | tt, 27 C, 1.2 V | ss, 85 C, 1.08 V | ff, -40 C, 1.32 V |
|---|---|---|---|
| No K | 13.506 dB | 12.351 dB | 14.481 dB |
| Drawn k | -0.042 dB | -0.042 dB | -0.042 dB |
| 3 x k | -0.127 dB | -0.126 dB | -0.126 dB |
| 5 x k | -0.211 dB | -0.209 dB | -0.211 dB |
| 10 x k | -0.421 dB | -0.418 dB | -0.420 dB |
| Every k at its bound | -0.197 dB | -0.196 dB | -0.197 dB |

The rows below the first give the change of least S21. The least S21 lies at 1 GHz in every run. The neighbouring spirals of a line couple with negative M, which lowers the line's series inductance, so S21 falls at the low end of the band and rises at 8 GHz (by 0.10 dB with the drawn k and 1.05 dB at 10 x k, at tt). Each run takes about 0.6 s, and the whole study of five cases at three corners, with the couplings computed, 10 to 17 s.

## Bounds

The change grows linearly with the scale of k and is nearly the same at the three corners. The worst corner (tt) reaches 0.2 dB at 4.742 times the drawn k, interpolated between 3 x and 5 x. Each pair's bound is 4.742 times its drawn abs(k), rounded down to two significant figures. With every k at its bound and its drawn sign, S21 falls by 0.197 dB at most. The bounds hold as a set, so a layout that moves one pair past its bound needs a new study even where the others keep margin.

## Files

| File | Contents |
|---|---|
| `pairs.json` | k and M of every pair, from `python -m cartis.coupling pairs --json doc/review/coupling_study/pairs.json` |
| `results.json` | least S21 (dB) by case and corner, from `python -m cartis.coupling study build/h_coupling/matrix_da.spice build/h_coupling/study doc/review/coupling_study/results.json --scales 0,1,3,5,10` |
| `at_bounds.json` | the same with every k at its bound, from `python -m cartis.coupling study build/h_coupling/matrix_da.spice build/h_coupling/at_bounds doc/review/coupling_study/at_bounds.json --scales 0 --bounds design/coupling_bounds.toml` |
| `matrix_da_1x.spice` | the netlist with the K lines of the drawn k |
| `rf_1x_tt.sp`, `rf_1x_ss.sp`, `rf_1x_ff.sp` | the decks of the drawn-k runs, as they ran in `build/h_coupling/study` |

The bounds file is written by `python -m cartis.coupling bounds doc/review/coupling_study/results.json design/coupling_bounds.toml`, and `python -m cartis.coupling check` prints every pair against its bound.
