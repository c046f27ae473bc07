# Review runs

Decks and results of the runs behind the design review (the Design review table in doc/). They were run once in folders outside the project tree, with the kit's .spiceinit beside each deck, and are kept as they ran, so the generators name those folders. They check the plan with ideal lines, sources and bias, and are not benches of the block.

| Folder | Rows | What was run |
|---|---|---|
| coupling_change | C1 to C4 | single gain cells at tt and at the corners, the gate line with three tier-1 cells, S-parameters of one tier-2 cell with inductance in its cascode-gate supply |
| second_review | S2, S3 | the output line as a ladder with its terminations, choke and rfout block (`c2_*`), and one sg13_lv_nmos with inductance in its source return (`c3_*`) |
| bias_mismatch | E1, E2 | the hand budget of the bias cell for the pair sizes tried, run from the project's root on the committed design (`attempts.py`, output in `attempts.txt`) |
| coupling_study | E7 | the rf bench on the DA's schematic netlist with a top-level K for every pair of spirals within a line, k from the drawn lines, at tt, ss and ff with k scaled by 1, 3, 5 and 10 and at the bounds, run from the project's root (`python -m cartis.coupling study`, output in `results.json` and `at_bounds.json`) |
