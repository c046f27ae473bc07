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
     - the gate line's end resistor, returned to vss through 20 pF (design reviews R1, A1)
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
4. The output line's nodes hold tau' / (b_k x 50 ohm), padded, with half sections at both ends and spirals 8 um wide.
5. The supply feeds vdd through the specification's 1 nH, and a decoupler of 150 pF in series with an rppd of sqrt(L / C) (Q of 1) sits at R6's return (design review A5).
6. Every rppd keeps a body of 1 um or more, widened in 2 um steps; every spiral is the most compact one of one to five turns.
7. The bias cell is sized from the columns' densities (see Bias cell), and at every corner the model takes the gate levels and the cell's own current from its loop, solved on the gm/ID tables of both devices.

The tier-1 and tier-2 node capacitances are taken from the model at the typical operating point, and the lines are built twice so that the operating point sees the spirals' resistance.

Judging and search
------------------

Every candidate runs in the model at tt, 27 C, 1.2 V, at ss, 85 C, 1.08 V (which binds S21 and NF), at ss, -40 C, 1.08 V (M1's and M3's headroom) and at ff, -40 C, 1.32 V (stability and current), on 53 points from 0.1 to 30 GHz that hold both band edges and 0.25 GHz steps inside the band, with NF on the specification's 15 points. Its cost is the sum over these corners of the squared shortfalls past every target of the budget and, ten times heavier, past every limit of the specification, each in its own unit: 1 dB of S21, 0.05 dB of NF, 2 dB of S11, 0.5 dB of S22, 0.05 of abs(delta), 0.05 of K, 1 mA of supply current (the bias cell's own included) and 20 mV of saturation margin against 100 mV. NF is the row most at risk, so it weighs most. abs(delta) sits near 0.95 above the lines' cutoff whatever the levers do, so its unit is wide.

The search is a compass search in the logarithm of the levers, starting from the variant of the whole-DA study. Each round tries one step up and one down on every lever and then all the levers that helped moved together, keeps the best of them, and halves every step when nothing helps. It runs 24 rounds, and costs are rounded to six digits before they are compared, so two runs give the same file.

The sized design
----------------

``cartis size specs/matrix_da.yaml --parasitics design/parasitics.json`` (24 rounds, 9 minutes with 8 workers, the third pass of the loop below) chose the levers below, with the bias cell sized for mismatch (see Bias cell) and its current counted in the supply current of every candidate, and with the extracted cells' capacitance in every column. The gate line runs at tau = 38.2 ps a node, and the central line's tightest node set Z0c = 59.7 ohm.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Lever
     - Value
   * - M1
     - 67 fingers of 3 um, 13.5 uA/um in its replica
   * - RL
     - 208.4 ohm in every column
   * - M2
     - 48 um (16 fingers) in every column, 23.5 uA/um in column 0, each column's current trimmed until its transconductance follows a_k within 0.2% at 1 GHz
   * - M3 and MC
     - column 0 102 um at 10.9 uA/um, column 2 at 34.4 uA/um, columns 1 and 2 trimmed as tier 1
   * - gate-line termination
     - 23.6 ohm and 20 pF
   * - R6
     - 0.573 x Z0c
   * - central and output line delay
     - 0.838 of the gate line's
   * - output end
     - reverse termination 95.6 ohm with 8.2 pF, rfout block 11.3 pF, choke 6.55 nH

The bias cell of nine-finger replicas draws 5.1 mA at tt, 27 C, where the former cell drew 0.7 mA, and the search took the difference from the columns: M1 runs at 13.5 uA/um instead of 16.5 and every M2 at about two thirds of its former density. With the extracted cells in the judge, RL rose from 97.3 to 208.4 ohm towards the noise study's 260 ohm, the lines run faster than the gate line to make up for the columns' added capacitance, and the termination fell to 23.6 ohm, which costs S11 (-13.7 dB) but lowers the termination's noise.

``cartis predict --parasitics design/parasitics.json`` ran the model with the extracted cells at the 45 corners of the specification (``design/predicted.csv``). The worst corner of every row:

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
     - 10.45 dB
     - ss, 85 C, 1.08 V, 6.3 GHz
     - 10.5 dB
     - 7 dB
     - no
   * - highest S11
     - -13.74 dB
     - ss, 85 C, 1.08 V, 1.8 GHz
     - -12 dB
     - -10 dB
     - yes
   * - highest S22
     - -9.93 dB
     - ff, 85 C, 1.08 V, 5.5 GHz
     - -10 dB
     - -8 dB
     - no
   * - average NF
     - 7.02 dB
     - tt, 85 C, 1.08 V
     - 7.0 dB
     - 8 dB
     - no
   * - least K, 0.1 to 30 GHz
     - 31.9
     - ff, -40 C, 1.32 V
     - 1
     - 1
     - yes
   * - greatest abs(delta)
     - 0.978
     - ff, -40 C, 1.08 V, 30 GHz
     - 0.9
     - 1
     - no
   * - supply current, tt, bias cell included
     - 22.03 mA
     - tt, 27 C, 1.2 V
     - 22 mA
     - 25 mA
     - no
   * - supply current, worst
     - 24.05 mA
     - tt, 85 C, 1.08 V
     - 30 mA
     - 35 mA
     - yes
   * - least saturation margin at 1.08 V
     - 128 mV
     - ss, 85 C, 1.08 V, M3 of column 2
     - 100 mV
     - 
     - yes

Every limit of the specification holds at every corner in the model with the extracted cells. The least S21, S22, NF and the typical current miss their targets by 0.07 dB, 0.07 dB, 0.02 dB and 0.03 mA, and abs(delta) as before, and are listed (``cartis:budget:*``). At 125 C, the stretch row's corner, S21 falls to 9.72 dB at ss, 1.08 V and NF rises to 7.57 dB at tt, 1.08 V.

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

``make parasitics`` (``python -m cartis.parasitics fit``, about 2 s with 8 jobs) writes ``design/parasitics.json``, the capacitance and source resistance that the drawing adds to each column cell, per um of device width. Every cell's schematic netlist (``build/netlist``) and its extraction (``build/extracted``) are run in .ac at tt, 27 C, 1.2 V with the bias of ``benches/columns.sp``, and both draw the same DC current to within 1 nA. An input or output figure is the change in the imaginary part of the port's admittance at 1 GHz over 2 pi f, with the other ports at AC ground and the internal nets left free as they are in the DA. An internal net is made an extra port of the subcircuit and driven through 1 uF with every other net of the cell at AC ground, so that its figure holds only what the extraction adds on that net. Each figure is divided by the width of its device, and one figure per tier is fitted through the origin by least squares over the three columns. The table below is the one that the committed design was sized with, refitted from the drawing of the loop's second pass (see The sizing loop).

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
     - 0.5103
     - 0.5103, 0.5104, 0.5103
   * - 1
     - output
     - out
     - M2
     - 0.3619
     - 0.3633, 0.3243, 0.3982
   * - 1
     - M1 drain
     - x
     - M1
     - 0.2928
     - 0.2928, 0.2928, 0.2928
   * - 1
     - M2 gate
     - g2
     - M2
     - 0.3575
     - 0.3560, 0.3740, 0.3424
   * - 2
     - input
     - in
     - M3
     - 0.4357
     - 0.3929, 0.4158, 0.5717
   * - 2
     - output
     - out
     - MC
     - 0.1339
     - 0.1356, 0.1345, 0.1289
   * - 2
     - M3 drain
     - mid
     - M3
     - 0.4102
     - 0.4167, 0.4135, 0.3892

The source resistance of M1 and M3 is 0 in the table. The extraction holds capacitance only, every finger has its source on the vss port, and the only resistors are the 1e15 ohm ties that Magic hangs on floating nets. The fit refuses an extraction with any other resistor or with a finger whose source is off vss, because it would otherwise write 0 for resistance that it does not measure.

On the first drawing of the columns the tier-1 input figure was 92.2 fF on M1's 201 um, the step from 526 to 618 fF that the deck of ``benches/columns.sp`` read at 1 GHz when it was run on the schematic cells and then on the extracted ones. Most of it is not wiring. The same fit on a copy of the extracted netlists without their wiring capacitors gives 0.301 fF/um (60.6 fF), because Magic writes one device a finger and the kit's model gives a single-finger device more gate capacitance than its share of one device of many fingers (a deck of M1 alone at its operating point, gate at 0.553 V and drain at 0.782 V, gave 312 fF for 67 single-finger devices against 233 fF for one device of 67 fingers at 1 GHz). The table holds both parts, since both grow with the number of fingers.

``tests/test_parasitics.py`` refits the table from the cells that ``make`` extracts and fails when any figure, fitted or of one column, moves by more than 2% of the committed one, or by more than 0.001 fF/um or 1 ohm um where that is larger. The floors are 0.2 fF and 0.005 ohm on M1's 201 um, and they hold the zero source resistance. The measurement itself is held to a small RC cell of hand-worked answer (``tests/cases/parasitics``), whose added capacitors on its two ports and its internal net must read within 1%.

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

The loop ended after three passes with R6 0.1% past the 2% step. The committed design is that of pass 3 and the committed table the refit of pass 2, which is also the refit of pass 3's drawing (``python -m cartis.parasitics check`` reports that every figure holds).

The search started from one point in every pass. The starts from the noise study's region, the termination's R1 and L1 as levers, and the kit's resistor and capacitor corners in the judge are not built, and are listed.

With the extracted columns and bias cell in the DA's netlist and the lines still schematic, the rf bench gives (``make mismatch``, its nominal runs):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - least S21, 1 to 8 GHz
     - average NF
     - highest S11 / S22
     - supply current
   * - tt, 27 C, 1.2 V
     - 11.61 dB (model 11.82)
     - 6.20 dB
     - -13.89 / -9.92 dB
     - 21.94 mA
   * - ss, 85 C, 1.08 V
     - 10.41 dB (model 10.45)
     - 6.93 dB (model 7.00)
     - -13.77 / -9.93 dB
     - 23.61 mA

``make corners-extracted`` runs the same netlist at the 45 corners of the specification. The worst corner of every row, against the targets with extracted cells:

.. list-table::
   :header-rows: 1
   :widths: 30 18 30 22

   * - Row
     - Worst
     - Corner
     - Target
   * - least S21, 1 to 8 GHz
     - 10.41 dB
     - ss, 85 C, 1.08 V
     - 10.5 dB, missed
   * - highest S11
     - -13.75 dB
     - tt, 85 C, 1.08 V
     - -11 dB, met
   * - highest S22
     - -9.85 dB
     - ff, 85 C, 1.32 V
     - -9.5 dB, met
   * - average NF
     - 6.96 dB
     - tt, 85 C, 1.32 V
     - 7.0 dB, met
   * - least K, greatest abs(delta)
     - 33.3, 0.978
     - ff, -40 C, 1.32 V and tt, 85 C, 1.08 V
     - over 1, under 1, met
   * - supply current
     - 21.94 mA typical, 23.91 mA at worst
     - tt, 27 C and tt, 85 C, 1.08 V
     - about 23 and 30 mA, met

At 125 C S21 holds 9.79 dB (ss, 1.08 V). The least S21 misses its target by 0.09 dB at one corner and is listed (``cartis:budget:s21``).
