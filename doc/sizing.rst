Sizing
======

``cartis size specs/matrix_da.yaml`` writes every device, line element, pad and termination of the 3x2 DA into the design file. A handful of levers are searched, and everything else follows from them by the rules of the block. The matrix model (see Matrix model) judges every candidate at four corners, and ``cartis predict`` then runs the chosen design at the 45 corners of the specification and at 125 C.

Levers and rules
----------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Lever
     - What it sets
   * - m1_fingers, m1_density
     - M1 in every column: fingers of 3 um and the replica's current density (A/um)
   * - rl
     - the tier-1 load in every column (rppd, 4 um wide), equal so that the columns share one internal pole (design review A3)
   * - m2_width, m2_density
     - column 0's M2 and the density of every M2; column k's M2 is a_k times as wide
   * - m3_width, m3_density, m3_reverse_density
     - column 0's M3 and MC, the density of columns 0 and 1, and the density of column 2 (40 uA/um at most, design review A6); column 2 is made wide enough that its transconductance stays on the taper
   * - termination
     - the gate line's end resistor R2, returned to vss through 20 pF (design reviews R1, A1)
   * - r1, l1
     - R1 (rppd) in parallel with L1 (inductor2 of w 8 um) in series with R2, where the start holds them; a start without them keeps the termination to R2 alone
   * - r6_factor
     - R6 over the central line's Z0c
   * - line_speed
     - the delay per node of the central and output lines over the gate line's
   * - output_reverse, output_reverse_block, output_block, choke
     - the output line's reverse termination and its block, the rfout block and the choke at rfout (design review S2)

The construction follows from the levers:

1. The column ratios a_k = 1, 2/3, 4/3 and the section ratios b_k = 1, 3/2, 9/4 come from the taper module.
2. The gate line is 50 ohm. Its heaviest node (M1's input with its Miller share, at 1 GHz, and the ends of its spirals) sets the delay per node tau = 50 ohm x C, and the other nodes are padded with cap_cmim up to it. Spirals are inductor2 of w 8 um, each node holding 50 ohm x tau of series inductance, half on each side, and half sections at both ends.
3. The central line's nodes hold tau' / (b_k Z0c), with tau' = line_speed x tau. Z0c is chosen from the tightest node, which is left unpadded, and the others are padded. The reverse end is open with no half section (design review A2), R6 is r6_factor x Z0c to vdd, and the spirals are 4 um wide.
4. The output line's nodes hold tau' / (b_k x 50 ohm), padded, with half sections at both ends and spirals 8 um wide. Each pad leaves room for the wiring capacitance that the drawn line puts on its tap (``design/line_parasitics.json``, see The drawn lines), so that the drawn line keeps the impedance of the design.
5. The supply feeds vdd through the specification's 1 nH, and a decoupler of 150 pF in series with an rppd of sqrt(L / C) (Q of 1) sits at R6's return (design review A5).
6. Every rppd keeps a body of 1 um or more, widened in 2 um steps; every spiral is the most compact one of one to five turns.
7. The bias cell is sized from the columns' densities (see Bias cell), and at every corner the model takes the gate levels and the cell's own current from its loop, solved on the gm/ID tables of both devices.

The tier-1 and tier-2 node capacitances are taken from the model at the typical operating point, and the lines are built twice so that the operating point sees the spirals' resistance.

Judging and search
------------------

Every candidate runs in the model with the extracted columns' table and the drawn lines' table at tt, 27 C, 1.2 V, at ss, 85 C, 1.08 V (which binds S21 and NF), at ss, -40 C, 1.08 V (M1's and M3's headroom) and at ff, -40 C, 1.32 V (stability and current), and at the two crossings that the specification marks as judged, ss with res_wcs and cap_wcs at 85 C and at -40 C, 1.08 V (see Corner crossings), on 53 points from 0.1 to 30 GHz that hold both band edges and 0.25 GHz steps inside the band, with NF on the specification's 15 points. Its cost is the sum over these corners of the squared shortfalls past every target of the budget and, ten times heavier, past every limit of the specification, each in its own unit: 1 dB of S21, 0.05 dB of NF, 2 dB of S11, 0.5 dB of S22, 0.05 of abs(delta), 0.05 of K, 1 mA of supply current (the bias cell's own included) and 20 mV of saturation margin against 100 mV. NF is the row most at risk, so it weighs most. abs(delta) sits near 0.95 above the lines' cutoff whatever the levers do, so its unit is wide. At a crossing the targets are the specification's crossing targets (8.5 dB of least S21 and 7.5 dB of NF) and the saturation margin, and every limit that holds at all corners is judged as at the other corners.

The search is a compass search in the logarithm of the levers. Each round tries one step up and one down on every lever and then all the levers that helped moved together, keeps the best of them, and halves every step when nothing helps. It runs 24 rounds, and costs are rounded to six digits before they are compared, so two runs give the same file.

The search runs from each of four starts, and the start of least cost wins (the first named on a tie). The design file records every start's cost, levers and judged figures.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Start
     - Levers
   * - study
     - the variant of the whole-DA study, termination R2 alone
   * - noise
     - the noise study's region: RL 260 ohm, M1 of 73 fingers (219 um), M2 96 um (1.6 times the study's)
   * - study_termination
     - the study's variant with the reference's R1 = 250 ohm, L1 = 0.37 nH and R2 = 88 ohm
   * - noise_termination
     - the noise study's region with the same termination

``make starts`` runs all four (``cartis size`` without ``--start``). Every start takes as long as one sizing, so ``make`` searches from the start that won alone (``SIZE_START`` in the Makefile) and reproduces the committed design.

The sized design
----------------

``cartis size specs/matrix_da.yaml --parasitics design/parasitics.json --line-parasitics design/line_parasitics.json --start last_pass`` (24 rounds, about 20 minutes with 8 workers, the eighth pass of the loop below) chose the levers below, with the bias cell sized for mismatch (see Bias cell) and its current counted in the supply current of every candidate, with the extracted cells' capacitance in every column, with the drawn lines' wiring and leads, and with the two slow-passive crossings in the judge. The gate line runs at tau = 33.6 ps a node, and the central line's tightest node set Z0c = 56.4 ohm.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Lever
     - Value
   * - M1
     - 64 fingers of 3 um (192 um), 12.8 uA/um in its replica
   * - RL
     - 174.5 ohm in every column
   * - M2
     - 54 um (18 fingers) in every column, 22.9 uA/um in column 0, each column's current trimmed until its transconductance follows a_k within 0.2% at 1 GHz
   * - M3 and MC
     - column 0 99 um at 11.3 uA/um, column 2 at 34.2 uA/um, columns 1 and 2 trimmed as tier 1
   * - gate-line termination
     - R2 21.5 ohm in series with R1 1000 ohm parallel L1 0.27 nH (one turn, d 102.4 um), and 20 pF
   * - R6
     - 0.729 x Z0c
   * - central and output line delay
     - 0.916 of the gate line's
   * - output end
     - reverse termination 103.8 ohm with 12.2 pF, rfout block 15 pF, choke 6.69 nH

Two levers sit on the edges of their ranges: R1 on its ceiling of 1 kohm and the rfout block on its ceiling of 15 pF. With R1 at 1 kohm the termination acts as R2 in series with L1. Wider ranges were not tried.

``cartis predict --parasitics design/parasitics.json --line-parasitics design/line_parasitics.json --crossings-output design/predicted_crossings.csv`` ran the model with the extracted cells and the drawn lines at the 45 corners of the specification, at 125 C (``design/predicted.csv``) and at the two judged crossings (``design/predicted_crossings.csv``). The worst corner of every row:

.. list-table::
   :header-rows: 1
   :widths: 22 16 26 14 12 10

   * - Row
     - Worst
     - Corner
     - Target
     - Limit
     - Target met
   * - least S21, 1 to 8 GHz
     - 10.47 dB
     - ss, 85 C, 1.08 V, 8 GHz
     - 10.5 dB
     - 7 dB
     - no
   * - highest S11
     - -11.91 dB
     - ss, 85 C, 1.08 V, 2.1 GHz
     - -12 dB
     - -10 dB
     - no
   * - highest S22
     - -9.92 dB
     - ff, 85 C, 1.08 V, 5.3 GHz
     - -10 dB
     - -8 dB
     - no
   * - average NF
     - 7.03 dB
     - tt, 85 C, 1.32 V
     - 7.0 dB
     - 8 dB
     - no
   * - least K, 0.1 to 30 GHz
     - 26.4
     - ff, -40 C, 1.32 V
     - 1
     - 1
     - yes
   * - greatest abs(delta)
     - 0.989
     - ff, -40 C, 1.08 V, 30 GHz
     - 0.9
     - 1
     - no
   * - supply current, tt, bias cell included
     - 22.05 mA
     - tt, 27 C, 1.2 V
     - 22 mA
     - 25 mA
     - no
   * - supply current, worst
     - 24.17 mA
     - tt, 85 C, 1.08 V
     - 30 mA
     - 35 mA
     - yes
   * - least saturation margin at 1.08 V
     - 130 mV
     - ss, 85 C, 1.08 V, M3 of column 2
     - 100 mV
     - 
     - yes
   * - least S21 at the crossings
     - 8.70 dB
     - ss, res_wcs, cap_wcs, 85 C, 1.08 V
     - 8.5 dB
     - 
     - yes
   * - average NF at the crossings
     - 7.44 dB
     - ss, res_wcs, cap_wcs, 85 C, 1.08 V
     - 7.5 dB
     - 
     - yes

Every limit of the specification holds at every corner in the model with the extracted cells and the drawn lines. Least S21, S11, S22, NF and the typical current miss their targets by 0.03 dB, 0.09 dB, 0.08 dB, 0.03 dB and 0.05 mA, and abs(delta) as before, and are listed (``cartis:budget:*``). At 125 C, the stretch row's corner, S21 falls to 9.87 dB at ss, 1.08 V and NF rises to 7.52 dB at tt, 1.08 V.

Starts
------

The four starts were run with the table of pass 4 below as four ``cartis size --start NAME`` processes at once, 2 workers each (24 rounds each, about 60 minutes). ``make starts`` runs the same four in turn in one process. The figures are the model's with the extracted cells on the judging grid.

.. list-table::
   :header-rows: 1
   :widths: 18 10 36 36

   * - Start
     - Cost
     - Levers reached
     - least S21 / NF at ss, 85 C, 1.08 V, and at the crossing ss, wcs, 85 C, 1.08 V
   * - study
     - 16.34
     - RL 116.8 ohm, M1 201 um at 16.5 uA/um, R2 35.5 ohm
     - 9.81 / 7.02 dB, 7.91 / 7.43 dB, 24.7 mA at tt
   * - noise
     - 9.24
     - RL 238.2 ohm, M1 180 um at 14.9 uA/um, R2 35.2 ohm
     - 10.47 / 7.00 dB, 8.60 / 7.40 dB, 22.2 mA at tt
   * - study_termination
     - 8.31
     - RL 179.8 ohm, M1 192 um at 13.2 uA/um, R2 20 ohm, R1 827 ohm, L1 1.04 nH
     - 10.28 / 6.99 dB, 8.46 / 7.42 dB, 22.1 mA at tt
   * - noise_termination
     - 8.53
     - RL 209.9 ohm, M1 180 um at 14.9 uA/um, R2 20 ohm, R1 300 ohm, L1 2.50 nH
     - 10.46 / 6.70 dB, 8.68 / 7.12 dB, 21.9 mA at tt

Both starts with R1 and L1 end with a lower cost than the same start without them, so the search found use for the termination's knee, and the sized design keeps it. study_termination won on cost. Most of every cost is the abs(delta) target of 0.9, which no candidate approaches (0.970 to 0.976), and 0.0007 of abs(delta) outweighed noise_termination's 0.18 dB more S21 and 0.29 dB less NF at the binding corner, where it also meets the crossing targets. The choice between starts is therefore steered by a target that is out of reach, and this is listed (``cartis:chain:start_choice``).

A fifth start, last_pass, holds the levers of the loop's last pass (``LAST_PASS`` in ``cartis/size.py``), and ``make`` searches from it alone (``SIZE_START`` in the Makefile). The four named starts were not run with the drawn lines in the judge (``cartis:chain:start_choice``).

The search follows small steps in a part. When the model took each block past the kit's largest MIM as its units (0.08 to 0.14% more capacitance than one device of the same area), ``cartis size --start study_termination`` took another step than the committed search at round 8. It was stopped at round 17 with a cost of 10.00, where the committed search stood at 10.03 before it ended at 8.32 in round 24, so whether the units give a better or a worse design was not found. The model keeps one device a block so that the committed sizing, and the drawing and extraction that follow it, stay as they are, and the netlists and layouts draw the units. This is listed (``cartis:chain:search_path``).

Rows at risk and attempts
-------------------------

The analysis and the attempts below were run on the first sizing, which judged every candidate with diode replicas at fixed density in place of the bias cell. The noise at ss, 85 C, 1.08 V comes from the gate line's termination (13 to 42% of F - 1 across the band, most at the low end), the M1s (33 to 43%), M2 (6 to 19%) and the loads (8 to 11%), taken by switching each group's noise off in the sized design's model (NF flat within 6.75 to 7.08 dB over 8 points). Raising RL or M1's width lowers the later shares but adds Miller capacitance to the gate line, which slows every line and costs S22 and S21 at 8 GHz. abs(delta) near 30 GHz is the product of the two ports' reflections far above the lines' cutoff, where each spiral half section reflects nearly all; only a faster gate line lowers it.

Three attempts were run with ``cartis size --attempt NAME`` (24 rounds each, written to ``build/size/attempt_NAME.json``). Each weighs NF as it weighs S21 (a unit of 0.25 dB), so that no row is put first.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Attempt
     - What changes
     - Figures at tt, 27 C, 1.2 V and at ss, 85 C, 1.08 V (judging grid)
   * - balanced
     - nothing more
     - S21 13.45 / 10.49 dB, NF 6.12 / 7.14 dB, S22 -10.04 / -9.98 dB, abs(delta) 0.962, 22.1 mA at tt
   * - current
     - the current targets at the specification's limits, 25 and 35 mA
     - S21 15.58 / 12.41 dB, NF 6.15 / 7.14 dB, S22 -10.08 / -10.00 dB, abs(delta) 0.956, 25.0 mA at tt
   * - delta
     - abs(delta) weighed five times more, M1 free down to 10 fingers
     - S21 13.65 / 10.13 dB, NF 6.45 / 7.48 dB, S22 -10.09 / -9.90 dB, abs(delta) 0.935, 22.6 mA at tt

More current buys S21 but not NF, because the termination and M1 shares do not fall with the later stages' current. The least abs(delta) any run reached is 0.935, with M1 smaller and NF 0.5 dB worse, so the 0.9 target is out of reach with these levers, and it stays listed with its best figure (``cartis:budget:delta_max``). A lever that would reach abs(delta) is a lossy element at the ports that acts only above the band, which the block does not have.

Extracted parasitics
--------------------

``make parasitics`` (``python -m cartis.parasitics fit``, about 2 s with 8 jobs) writes ``design/parasitics.json``, the capacitance and source resistance that the drawing adds to each column cell, per um of device width. Every cell's schematic netlist (``build/netlist``) and its extraction (``build/extracted``) are run in .ac at tt, 27 C, 1.2 V with the bias of ``benches/columns.sp``, and both draw the same DC current to within 1 nA. An input or output figure is the change in the imaginary part of the port's admittance at 1 GHz over 2 pi f, with the other ports at AC ground and the internal nets left free as they are in the DA. An internal net is made an extra port of the subcircuit and driven through 1 uF with every other net of the cell at AC ground, so that its figure holds only what the extraction adds on that net. Each figure is divided by the width of its device, and one figure per tier is fitted through the origin by least squares over the three columns. The table below is the one that the committed design was sized with, refitted from the drawing of the loop's seventh pass, and it holds the drawing of the eighth (see The sizing loop).

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 14 16 24

   * - Tier
     - Figure
     - Net
     - Per um of
     - Fitted (fF/um)
     - Columns 0, 1, 2 (fF/um)
   * - 1
     - input
     - in
     - M1
     - 0.4867
     - 0.4867, 0.4868, 0.4866
   * - 1
     - output
     - out
     - M2
     - 0.3641
     - 0.3655, 0.3254, 0.4015
   * - 1
     - M1 drain
     - x
     - M1
     - 0.2964
     - 0.2964, 0.2964, 0.2964
   * - 1
     - M2 gate
     - g2
     - M2
     - 0.3299
     - 0.3284, 0.3465, 0.3148
   * - 2
     - input
     - in
     - M3
     - 0.4434
     - 0.3986, 0.4268, 0.5722
   * - 2
     - output
     - out
     - MC
     - 0.1339
     - 0.1373, 0.1306, 0.1289
   * - 2
     - M3 drain
     - mid
     - M3
     - 0.4090
     - 0.4156, 0.4121, 0.3894

The source resistance of M1 and M3 is 0 in the table. The extraction holds capacitance only, every finger has its source on the vss port, and the only resistors are the 1e15 ohm ties that Magic hangs on floating nets. The fit refuses an extraction with any other resistor or with a finger whose source is off vss, because it would otherwise write 0 for resistance that it does not measure.

On the first drawing of the columns the tier-1 input figure was 92.2 fF on M1's 201 um, the step from 526 to 618 fF that the deck of ``benches/columns.sp`` read at 1 GHz when it was run on the schematic cells and then on the extracted ones. Most of it is not wiring. The same fit on a copy of the extracted netlists without their wiring capacitors gives 0.301 fF/um (60.6 fF), because Magic writes one device a finger and the kit's model gives a single-finger device more gate capacitance than its share of one device of many fingers (a deck of M1 alone at its operating point, gate at 0.553 V and drain at 0.782 V, gave 312 fF for 67 single-finger devices against 233 fF for one device of 67 fingers at 1 GHz). The table holds both parts, since both grow with the number of fingers.

``tests/test_parasitics.py`` refits the table from the cells that ``make`` extracts and fails when any figure, fitted or of one column, moves by more than 2% of the committed one, or by more than 0.001 fF/um or 1 ohm um where that is larger. The floors are 0.2 fF and 0.005 ohm on M1's 201 um, and they hold the zero source resistance. The measurement itself is held to a small RC cell of hand-worked answer (``tests/cases/parasitics``), whose added capacitors on its two ports and its internal net must read within 1%.

The drawn lines
---------------

``make line-parasitics`` (``python -m cartis.line_parasitics fit``) writes ``design/line_parasitics.json`` from each line's extraction with its leads (``build/pex/leads``, see The three lines as cells), its schematic netlist and the list of its leads. The lead inductors join the extracted nodes of one net into a tree. Its hub is the node with the least sum of lead inductance to the net's terminals (every part's pin, a part of several MIM units counted once, and the port), and on a tie the port's node or else the first by name. The table gives, in the matrix model's names, Magic's capacitance of each net to vss placed at its hub, Magic's capacitance between two nets, and for every part the lead inductance from the hub to its pin, which the model puts in series with the part. Each spiral's own shunt capacitance is left out, because the inductor2 model holds it, and so is the lead from a tap's hub to its port (15 to 19 pH), because the model joins the column to the tap. A missing or garbled file, a lead without its row, a net that lies on two trees of leads, an extracted part without its schematic partner and a negative value are refused (``tests/test_line_parasitics.py``).

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Line
     - Wiring on the taps (fF)
     - Leads in series with each spiral (pH)
   * - gate_line
     - 51.4, 50.6, 51.4 (gate_2, gate_1, gate_0), 121.9 on gate_in
     - 133, 266, 266, 348
   * - central_line
     - 48.2, 68.1, 70.0, and 739 on vdd, 814 on the decoupler's node
     - 266, 251, 135
   * - output_line
     - 43.9, 45.2, 48.0, and 83.3 on rfout
     - 133, 233, 266, 133, and 275 on the choke

The model adds the table wherever it is given (``--line-parasitics`` of ``cartis size``, ``cartis predict`` and ``cartis model``). The construction builds the output line's pads less the wiring on their taps, so that the drawn line keeps the design's impedance at its taps. The gate and central lines are built from the schematic's rules and judged with their wiring and leads, because building them around their leads as well lowers Z0c and costs S21 at the slow corners.

``cartis model compare design/matrix_da.json --netlist build/lines/matrix_da.spice --parasitics design/parasitics.json --line-parasitics design/line_parasitics.json`` holds the model to the rf bench on the netlist with every cell and line extracted (model minus ngspice):

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 16 14

   * - Corner
     - Model
     - S21 at 1, 2, 4, 6, 8 GHz (dB)
     - S22 at 8 GHz, NF at 1, 8 GHz (dB)
     - Levels (mV)
   * - tt, 27 C, 1.2 V
     - without the lines' table
     - -0.92 -1.11 +1.99 -0.26 -0.37
     - -5.52, +0.44 +0.41
     - 2.2
   * - tt, 27 C, 1.2 V
     - with the lines' table
     - +0.09 +0.10 -0.03 +0.19 +0.13
     - -0.17, -0.05 +0.12
     - 2.2
   * - ss, 85 C, 1.08 V
     - with the lines' table
     - -0.12 -0.10 -0.23 +0.00 -0.07
     - -0.17, -0.02 +0.17
     - 2.9
   * - ff, -40 C, 1.32 V
     - with the lines' table
     - +0.20 +0.20 +0.05 +0.27 +0.22
     - -0.17, -0.05 +0.08
     - 1.9

``tests/test_extracted_model.py`` holds the same limits as on the netlist with schematic lines (S21 and NF within 0.5 dB, S22 within 2 dB).

The sizing loop
---------------

``make`` sizes and predicts with the committed table (``cartis size --parasitics design/parasitics.json``, and the same for ``cartis predict``), so the matrix model judges every candidate with the extracted cells' capacitance scaled to its widths. The loop of size, draw, extract and refit runs by hand outside CI: ``cartis size`` with the table, ``make adopt``-like copying into design/, ``make`` to draw and extract, and ``make parasitics`` to refit. It stops when a pass moves no lever by more than 2%, or after three passes. ``tests/test_parasitics.py`` holds the committed table to the drawing in CI.

.. list-table::
   :header-rows: 1
   :widths: 10 34 56

   * - Pass
     - Table judged with
     - Result
   * - 1
     - the table of the columns sized without it
     - least S21 at ss, 85 C, 1.08 V 10.37 dB with the table (6.97 dB on the extracted netlist before); RL 133.8 to 208.4 ohm, M2 68.0 to 49.1 um, M3 81.5 to 105.9 um, column 2's M3 density 18.1 to 36.9 uA/um, termination 37.7 to 24.5 ohm. The refit moved the tier-1 input figure by +11% and the M2 gate figure by +25%
   * - 2
     - the refit of pass 1
     - 10.45 dB; the largest lever moves 6.7% (column 2's M3 density), 4.1% (R6) and 3.8% (termination, M3 width). The refit moved one column figure by 2.3% and no fitted figure by more than 2%
   * - 3
     - the refit of pass 2
     - 10.45 dB; only R6 moved, by 2.1%, which leaves every column cell as drawn in pass 2, so the drawing and its refit are those of pass 2

The loop ended after three passes with R6 0.1% past the 2% step. The judge then gained the two slow-passive crossings, R1 and L1 and the four starts, and the loop was run again from the table of pass 2.

.. list-table::
   :header-rows: 1
   :widths: 10 34 56

   * - Pass
     - Table judged with
     - Result
   * - 4
     - the refit of pass 2
     - the four starts of Starts above; study_termination won (least S21 at ss, 85 C, 1.08 V 10.28 dB in the model), RL 208.4 to 179.8 ohm, M1 67 to 64 fingers, M2 49.1 to 54.3 um, R2 23.6 to 20 ohm, and R1 827 ohm with L1 1.04 nH added. The refit of its drawing moved the tier-1 input figure by -4.0%, the M2 gate figure by -7.7% and column figures of tier 2 by up to 2.9%
   * - 5
     - the refit of pass 4
     - study_termination alone, 10.27 dB; R1 moved from 827 ohm to its ceiling of 1 kohm (+21%) and no other lever moved. No column cell changed, and the refit of the fifth drawing holds every figure of the table (``python -m cartis.parasitics check``)

R1 was part of the gate line, which was still schematic, so the fifth drawing was the fourth, and the refit of pass 4 held it.

Once the lines were drawn, the judge took their wiring and leads (``design/line_parasitics.json``, see The drawn lines), and both tables are refit after every drawing (``make parasitics line-parasitics``). The loop ran three more passes, the first two from the levers of pass 5 and the last from those of pass 7. The cost is flat in L1, so every pass drew another termination spiral (1.04, 0.12, 0.40 and 0.27 nH), and the leads and wiring at the gate line's end moved with it. The committed design is that of pass 8, the columns' table holds its drawing, and the lines' table is the refit of pass 7, five of whose figures lie past 2% of the refit of the drawing (gate_end, term_a, R2's and spiral 3's leads at the gate line's end, out_rev_b), a listed miss (``cartis:miss:line_table_loop``). With the refit in its place the model moves least S21 by 0.05 dB at most and S22 and NF by 0.02 dB at ss with typical and wcs passives and at ff, 85 C, 1.08 V.

With every column, the bias cell and the three lines extracted, the lines with their leads, the rf bench gives (``make lines-extracted``, against the model of ``design/predicted.csv``):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - least S21, 1 to 8 GHz
     - average NF
     - highest S11 / S22
     - supply current
   * - tt, 27 C, 1.2 V
     - 11.56 dB (model 11.69)
     - 6.24 dB (model 6.29)
     - -12.36 / -9.81 dB
     - 21.93 mA (model 22.05)
   * - ss, 85 C, 1.08 V
     - 10.54 dB (model 10.47)
     - 6.93 dB (model 7.00)
     - -11.90 / -9.81 dB
     - 23.67 mA (model 23.84)
   * - ff, -40 C, 1.32 V
     - 12.19 dB (model 12.39)
     - 5.35 dB (model 5.39)
     - -13.04 / -9.80 dB
     - 19.98 mA (model 20.10)

The worst corner of every row at the 45 corners, against the targets with extracted cells and the model's worst corner:

.. list-table::
   :header-rows: 1
   :widths: 24 18 26 16 16

   * - Row
     - Worst, rf bench
     - Corner
     - Model's worst
     - Target
   * - least S21, 1 to 8 GHz
     - 10.54 dB
     - ss, 85 C, 1.08 V
     - 10.47 dB, ss, 85 C, 1.08 V
     - 10.5 dB, met
   * - highest S11
     - -11.87 dB
     - tt, 85 C, 1.08 V
     - -11.91 dB, ss, 85 C, 1.08 V
     - -11 dB, met
   * - highest S22
     - -9.76 dB
     - ff, 85 C, 1.32 V
     - -9.92 dB, ff, 85 C, 1.08 V
     - -9.5 dB, met
   * - average NF
     - 6.99 dB
     - ss, 85 C, 1.32 V
     - 7.03 dB, tt, 85 C, 1.32 V
     - 7.0 dB, met
   * - least K
     - 28.5
     - ff, -40 C, 1.32 V
     - 26.4, ff, -40 C, 1.32 V
     - over 1, met
   * - greatest abs(delta)
     - 0.9926
     - ss, 85 C, 1.08 V
     - 0.989, ff, -40 C, 1.08 V
     - under 1, met
   * - supply current
     - 21.93 mA typical, 24.00 mA at worst
     - tt, 27 C and tt, 85 C, 1.08 V
     - 22.05 and 24.17 mA
     - about 23 and 30 mA, met

At 125 C S21 holds 10.03 dB (ss, 1.08 V). On the netlist with the lines still schematic (``make corners-extracted``) the same design gives 9.88 dB of least S21 at ss, 85 C, 1.08 V and -8.92 dB of S22, because its output pads leave room for wiring that the schematic lines lack.

Mismatch
--------

The rf bench in 100 mismatch samples with signoff's seeds, on the netlist with every cell and line extracted (``signoff sim signoff/matrix_da.toml rf --samples 100 -D matrix_da_netlist=build/lines/matrix_da.spice``, see Bias cell, section The DA under mismatch):

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - S21 at 4 GHz, least to greatest, sigma
     - least S21, 1 to 8 GHz, least sample and mean less three sigma
     - supply current
   * - tt, 27 C, 1.2 V
     - 12.83 to 16.62 dB, sigma 0.81 dB
     - 9.77 dB, 8.96 dB
     - 19.27 to 25.77 mA, mean plus three sigma 26.12 mA
   * - ss, 85 C, 1.08 V
     - 12.11 to 15.13 dB, sigma 0.64 dB
     - 9.03 dB, 8.41 dB
     - 21.06 to 27.34 mA

Every sample keeps the least S21 over 7 dB, and at ss, 85 C, 1.08 V its mean less three sigma meets the 7.5 dB that the plan asks with the lines extracted. In 100 samples at tt one sample draws 25.77 mA, past the typical limit of 25 mA, and S21's sigma at 4 GHz, 0.81 dB, misses its 0.5 dB target. Both are set by the bias cell's error common to every column and are listed (``cartis:target:*``). The means and sigmas were taken from the run logs of the samples.

Corner crossings
----------------

``make crossings-lines`` runs the rf bench with ``signoff sim signoff/crossings.toml`` at the seven crossings of the specification on the netlist with every cell and line extracted, and ``python -m cartis.crossings summary`` reads every run and gives the worst crossing of each crossing target and of the specification's S11 and S22 limits. ``make crossings`` does the same on the netlist with schematic lines. The model's figure at the two judged crossings is from ``design/predicted_crossings.csv``. The model refuses the crossings with fast resistors: there the bias cell's amplifier tail sits under the gm/ID tables' lowest VDS of 0.25 V (design review F1), so they are run on the bench alone.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 16 14 16

   * - Crossing
     - Corner and passives
     - least S21
     - average NF
     - highest S22
     - supply current
   * - slow_cold (judged)
     - ss, wcs, -40 C, 1.08 V
     - 9.38 dB (model 9.30)
     - 5.70 dB (model 5.74)
     - -9.51 dB
     - 17.08 mA
   * - slow_hot (judged)
     - ss, wcs, 85 C, 1.08 V
     - 8.81 dB (model 8.70)
     - 7.38 dB (model 7.44)
     - -9.49 dB
     - 20.64 mA
   * - slow_hot_fast_passives
     - ss, bcs, 85 C, 1.08 V
     - 12.21 dB
     - 6.47 dB
     - -9.68 dB
     - 27.53 mA
   * - fast_hot_low
     - ff, bcs, 85 C, 1.08 V
     - 12.82 dB
     - 6.45 dB
     - -9.67 dB
     - 27.53 mA
   * - fast_hot_high
     - ff, bcs, 85 C, 1.32 V
     - 13.39 dB
     - 6.50 dB
     - -9.67 dB
     - 27.18 mA
   * - passives_against_transistors
     - ss, bcs, 27 C, 1.2 V
     - 13.21 dB
     - 5.79 dB
     - -9.70 dB
     - 24.94 mA
   * - transistors_against_passives
     - ff, wcs, 27 C, 1.2 V
     - 9.98 dB
     - 6.62 dB
     - -9.47 dB
     - 19.08 mA

Every crossing meets both crossing targets on the drawn lines, the slow hot one by 0.31 dB of S21 and 0.12 dB of NF. S22 stays at -9.47 dB or less at every crossing, against the specification's -8 dB, and S11 at -11.15 dB or less. ``tests/test_crossings_drawn.py`` holds S22 at slow_hot, slow_cold and transistors_against_passives to -8 dB on this netlist. With fast passives the supply current reaches 27.5 mA, which is past the 25 mA that the specification gives for tt alone, so signoff sim prints the row idd_typical as missed at those crossings.

On the netlist with schematic lines the slow hot crossing gives 7.88 dB of least S21 and 7.58 dB of NF, past both crossing targets, and S22 stays at -8.90 dB or less, because the output pads leave room for wiring that the schematic lines lack.
