The 3x2 tapered matrix DA
=========================

The amplifier is a matrix of two tiers and three columns. The input drives a gate line that feeds the three tier-1 cells, whose currents add on a tapered central line. The central line feeds the three tier-2 cells, whose currents add on a tapered output line that drives the 50 ohm load. Only kit devices are used, and every inductor is the kit's inductor2. Every figure holds with vss and the grounds of both 50 ohm ports on one node. Inductance common to vss and the ports' grounds, as in a bonded package, lowers K and is not covered by the figures.

Parts
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Part
     - State
     - Description
   * - cascaded_cell
     - drawn
     - M1 on the gate line, its load RL (rppd) to vdd, and M2 on the central line. CC (cap_cmim) couples M1's drain to M2's gate, and RB (rhigh, about 21 kohm) feeds that gate from the port vb, so that RL sets the gain and the column ratio a_k without moving M2's bias.
   * - cs_cell
     - drawn
     - The cascode of M3 and MC. CB (cap_cmim) blocks the central line from M3's gate, which RB (rhigh) feeds from the port vb. MC's gate is fed from the port vcas through RC (rppd, 1 kohm) and decoupled to vss by CD (cap_cmim, 1 pF), because inductance in a direct supply connection gives the output a negative conductance above 10 GHz. A substrate tie under M3's source bar holds the stack within the kit's latch-up distance of a tie, because the guard ring lies around the largest part and passes over 20 um from the middle of the stack (see Latch-up).
   * - cascaded_cell_0, _1, _2
     - drawn
     - The three tier-1 columns, the topology of cascaded_cell with the sizes that ``cartis size`` gives each column. M1 and RL are equal in every column, and so is M2's width, so that every column has the same internal pole; M2's current sets a_k. Each M2 gate has its own bias level.
   * - cs_cell_0, _1, _2
     - drawn
     - The three tier-2 columns, the topology of cs_cell. Column 2, on the central line's highest-impedance node, runs at a higher density, and the currents of columns 1 and 2 are trimmed so that their transconductances follow a_k.
   * - spiral_test
     - drawn
     - One inductor2 of about 1.0 nH (w = 8 um, s = 2.1 um, d = 112 um, 2 turns, as in ``design/matrix_da.json``) between the ports p and m, inside a ground ring. It is the trial of the project's own extraction.
   * - gate line
     - schematic
     - Three LC sections at 50 ohm with half sections at the ends. Each M1 source must return to vss through 0.1 nH or less of drawn wiring.
   * - gate-line termination
     - schematic
     - R2 (rppd) returned to vss through a cap_cmim DC block of 20 pF or more, so that the bias feed sets the gate line's level. These two parts are all that ``design/matrix_da.json`` holds for the termination, with the values of the sizing (see Sizing), and its r1 and l1 entries are null. The reference's R1 parallel L1 ahead of R2 is not in the sized design. R1 and L1 come as levers when the sizing runs on extracted cells.
   * - central line
     - schematic
     - Section impedance following b_k. R6 terminates the forward end to vdd and feeds the M2 drains. The reverse end is open, because the current-ratio taper sends every column's current forward only into an open end.
   * - output line
     - drawn
     - Section impedance falling towards rfout. Each pad leaves room for the wiring that the drawn line puts on its tap. The reverse termination, the choke, the rfout block and the termination's block are sized together as one matching network for S22 from 1 GHz, judged with the drawn line's wiring and leads at the sizing's corners and at the two slow crossings with res_wcs and cap_wcs. The reverse termination takes a share of the signal at the low band edge, and the S21 budget counts it.
   * - bias_cell
     - drawn
     - Constant-gm reference (a beta multiplier with its gm-setting resistor in rppd) with a start-up path. PMOS mirror branches feed one diode-connected replica for each biased device group, at that group's design density: vg1 for the gate line, vb2_0 to vb2_2 and vb3_0 to vb3_2 for the columns. vcas is vdd through rppd, decoupled in the cell. It draws 5.03 mA at tt, 27 C, 1.2 V (see Bias cell).
   * - matrix_da
     - schematic
     - The top: the three lines, the six columns, the decoupler and bias_cell, written by ``cartis views`` as xschem schematics and a symbol. Not laid out yet.

Ports of the cells
------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Function
   * - cascaded_cell
     - in
     - M1 gate, on the gate line
   * -
     - out
     - M2 drain, on the central line
   * -
     - vb
     - M2 gate bias
   * -
     - vdd, vss
     - supply of RL, ground and substrate
   * - cs_cell
     - in
     - central line, DC blocked
   * -
     - out
     - cascode drain, on the output line
   * -
     - vb
     - M3 gate bias
   * -
     - vcas
     - cascode gate supply
   * -
     - vss
     - ground and substrate
   * - spiral_test
     - p, m
     - the spiral's terminals
   * -
     - vss
     - ground ring and the spiral's substrate terminal

Latch-up
--------

The kit's rule LU.b wants every part of N+ Activ outside NWell within 20 um of a p+ substrate tie. The sign-off's drc runs the kit's deck, whose LU.b flags an N+ Activ shape only where no part of it reaches a tie, so a wide device whose middle lies farther out passes there. ``make latchup`` (``python -m cartis.latchup``) measures the rule as written: the farthest point of each N+ Activ shape from the nearest tie, with the layers derived as the kit's deck derives them (but for the 1 nm edge of DigiSub, which no cell draws), sampled on a 50 nm grid and raised by half the grid's diagonal, so the figure never lies under the true distance. ``tests/test_latchup.py`` runs it on every drawn cell, and on cs_cell_0 drawn from a copy of the layout script without its tie, which it refuses at 24.56 um.

Every cell with transistors has its ties in a guard ring. In the tier-2 cells the ring lies around the blocking and decoupling capacitors and the bias resistors, so a second tie runs under M3's source bar. The figures of ``python -m cartis.latchup build/gds/*.gds`` on the committed design:

.. list-table::
   :header-rows: 1

   * - Cell
     - Farthest N+ Activ from a tie
   * - cs_cell, cs_cell_0, _1, _2
     - 8.85 to 8.86 um, at the top of MC's Activ
   * - cascaded_cell
     - 10.09 um
   * - cascaded_cell_0, _1, _2
     - 9.09 um
   * - bias_cell
     - 7.13 um
   * - spiral_test and the three lines
     - no N+ Activ

Gain cells at the first budget
------------------------------

The sizes are those of ``design/matrix_da.json``, which the sizing step will replace. The figures come from ``signoff sim signoff/matrix_da.toml cells --corner tt`` on the netlists extracted by ``signoff`` (bench ``benches/cells.sp``). The bench biases each gate from a diode-connected replica with the cell's finger width and holds both outputs at vdd.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - Range over 5 process corners and 1.08 to 1.32 V
   * - M1 current
     - 2.01 mA
     - 1.79 to 2.21 mA
   * - M2 current
     - 0.76 mA
     - 0.68 to 0.84 mA
   * - cs_cell current
     - 1.50 mA
     - 1.29 to 1.71 mA
   * - M1 drain
     - 1.03 V
     - 0.92 to 1.15 V
   * - gmT of cascaded_cell at 2 GHz
     - 15.4 mS, -18.6 degrees
     - 14.0 to 17.7 mS
   * - gm of cs_cell at 2 GHz
     - 15.1 mS
     - 14.1 to 16.7 mS
