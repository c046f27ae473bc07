The three lines as cells
========================

The gate line, the central line and the output line are drawn as cells of their own, each by a KLayout script from ``design/matrix_da.json`` (``layout/gate_line.py``, ``layout/central_line.py`` and ``layout/output_line.py``, with the shared drawing code of ``layout/lib.py``). Every line runs column 2 first, and its taps sit on the column pitch of the floorplan (``layout/floorplan.py``), which is the outer size of the widest spiral plus 50 um of clearance. Each pin is labelled on its metal in the top cell, and each script writes a list of its RF leads beside the GDS (``build/gds/CELL.leads.csv``: net, layer, length, width and end points).

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Cell
     - Content
     - Ports
   * - gate_line
     - input block, four inductor2 spirals with half sections at the ends, pads, the termination R2 in series with R1 parallel L1 and its block, the bias feed, and a slotted Metal1 shield under the line
     - rfin, gate_0..2, vg1, vss
   * - central_line
     - three inductor2 spirals with the open reverse end, pads, R6 and the damped decoupler (cap_cmim in series with rppd) at R6's return
     - central_0..2, vdd, vss
   * - output_line
     - reverse termination and its block, four inductor2 spirals, pads, the choke and the rfout block
     - out_0..2, rfout, vdd, vss

Blocks as MIM units
-------------------

The kit's largest MIM device is 5625 um2 (MIM.g), so a cap_cmim with a side past 75 um is split into equal units on the 5 nm grid (``cartis.passives.cmim_units``). The schematic writes each unit as an instance of its own, named after the block with a number (``decoupler_c_1`` to ``decoupler_c_25``), and the layout draws the same units, so lvs compares unit with unit. On the sized design the two gate-line blocks are 2 x 2 units of 57.705 um, the decoupler 5 x 5 units of 63.235 um, and the two output-line blocks 2 x 2 units. The units hold 0.08 to 0.14% more capacitance than one device of the same area, because of their longer edge. The matrix model keeps one device a block (see Sizing, section Starts).

Extraction
----------

Magic can't extract inductor2, so each line gets the project's own extraction (``python -m cartis.extract``, run by ``make``). Every inductor2 is replaced by its two terminal stubs, every lead of the list is cut across, and Magic extracts the rest. Each spiral is put back with the project's model (``models/inductor2.lib``) with its shunt capacitance left out of the model and written as two capacitors to the shield's node where the slotted shield lies under it, or to vss. Each cut lead gets its partial self inductance as a bar of its layer between the two faces of its cut, and a lead that lies inside wider metal of its own net is added in series to a neighbouring cut lead. The two stubs that take one tap to its two pins meet in one node, so they are written as one inductor of their parallel value. A node that only capacitors reach (the substrate under a resistor body, which Magic leaves without a contact) is tied to vss.

Two netlists are written. ``build/pex/leads/CELL.spice`` holds the lead inductance and is the one that the line bench and ``make lines-extracted`` run. ``build/pex/CELL.spice`` has every cut joined again, without the lead inductors, and is the one that the sign-off takes (``extracted =``), because signoff's pex check takes no inductor element. This is listed (``cartis:chain:lead_inductance``), and ``tests/test_extract.py`` holds the two equal but for the leads.

The figures below come from ``make`` on the committed design.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 16 14 14 10 10

   * - Cell
     - Nodes
     - Spirals
     - Leads (cut)
     - Lead inductance
     - Capacitance (Magic's)
     - Shielded
     - Time
   * - gate_line
     - 29
     - 5
     - 22 (19)
     - 1219 pH
     - 920.2 fF (453.0 fF)
     - 5
     - 8.6 s
   * - central_line
     - 20
     - 3
     - 16 (16)
     - 1289 pH
     - 2057.7 fF (1759.0 fF)
     - 0
     - 3.8 s
   * - output_line
     - 28
     - 5
     - 20 (19)
     - 1265 pH
     - 1206.7 fF (374.1 fF)
     - 0
     - 3.2 s

The three lines pass drc, lvs (on the kit's KLayout deck, for the inductor2) and pex in ``signoff run`` of a configuration that holds the three cells alone, with the same files as ``signoff/matrix_da.toml``.

Coupling of the spirals
-----------------------

``python -m cartis.coupling`` reads the spirals of each drawn line from its GDS and computes k of every pair by segment summation (see Inductor model). A study on the design of pass 5 (see Sizing, section The sizing loop) added the couplings as top-level K elements to the DA's netlist and ran the rf bench at tt 27 C 1.2 V, ss 85 C 1.08 V and ff -40 C 1.32 V (``doc/review/coupling_study``). The drawn couplings cost 0.042 dB of least S21 at each corner, and the cost grows linearly with k. Each pair's bound in ``design/coupling_bounds.toml`` is 4.742 times its drawn k, so that every pair at its bound costs 0.197 dB at most, and ``tests/test_coupling.py`` holds the drawn k of every pair under its bound. Pairs across lines need the top layout and are not computed yet. ``signoff sim`` drops a top-level K line, so the study runs its own deck on signoff's corner header, and the sign-off rows run without coupling.

Line figures against the model
------------------------------

``python -m cartis.lines`` runs one line with its taps loaded by the extracted columns at tt, 27 C, 1.2 V and gives the phase delay from the line's first node to every later node and the driving-point impedance at every tap, at 1, 4 and 8 GHz (see Matrix model, section Line figures). On the schematic lines 47 of the 51 figures lie within 5% of the model, the four others being impedances at the central taps (5.2 to 7.6%). On the drawn lines (``build/pex/leads``) the model takes the drawn lines' table (``--line-parasitics design/line_parasitics.json``, see Sizing, section The drawn lines), and 47 of the 51 figures lie within 5%. The four others are impedances at the central taps (5.5 to 9.8%, central_1 at 4 GHz the worst), where the extracted columns are more lossy than the model's from 4 GHz, as on the schematic lines. They are listed misses (``tests/test_line_figures.py``, ``cartis:miss:line_figures``). On the design of pass 5 without the table, 44 of the 51 lay past 5%, up to 60%.

The DA with every cell extracted
--------------------------------

``make lines-extracted`` runs the rf bench at the 45 corners of the specification on the DA's netlist with the extracted columns, bias cell and lines, the lines with their lead inductance. The worst corner of each row, next to the same bench with schematic lines (``make corners-extracted``):

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Row
     - Lines extracted
     - Lines schematic
     - Limit
   * - least S21
     - 10.54 dB, ss 85 C 1.08 V
     - 9.88 dB, ss 85 C 1.08 V
     - 7 dB
   * - highest S11
     - -11.87 dB, tt 85 C 1.08 V
     - -12.71 dB, ss 85 C 1.32 V
     - -10 dB
   * - highest S22
     - -9.76 dB, ff 85 C 1.32 V
     - -8.92 dB, ss 85 C 1.08 V
     - -8 dB
   * - average NF
     - 6.99 dB, ss 85 C 1.32 V
     - 7.21 dB, tt 85 C 1.32 V
     - 8 dB
   * - least K
     - 28.5, ff -40 C 1.32 V
     - 32.8
     - 1
   * - greatest abs(delta)
     - 0.9926, ss 85 C 1.08 V
     - 0.972
     - 1
   * - supply current
     - 21.93 mA at tt, 24.00 mA at most
     - 21.93 mA, 24.00 mA
     - 25 mA, 35 mA
   * - least S21 at 125 C
     - 10.03 dB, ss 1.08 V
     - 9.34 dB
     - 7 dB

The design is sized with the drawn lines' wiring and leads in the judge (see Sizing, section The drawn lines), so the netlist with the drawn lines is the one it is made for. The schematic lines lack the wiring that the output pads leave room for, which costs them S21 and S22. abs(delta) comes within 0.0074 of its limit, and S22 misses the sizing's target of -10 dB (listed, ``cartis:budget:delta_max`` and ``cartis:budget:s22``). The run holds no coupling between spirals and no wiring of the top. The seven crossings of the specification on the same netlist are in Sizing, section Corner crossings.

Faults
------

Two faults of the lines are [[fault]] entries of the sign-off, each a patch to a layout script that says in its first lines that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 20 56 24

   * - Fault
     - Planted as
     - Must fail
   * - rl_open
     - the gate line's R1 drawn without the riser that joins its near end to the bus (``tests/cases/faults/rl_open.patch``)
     - lvs of gate_line
   * - output_shorted
     - a Metal1 bridge from the output line's reverse end out_rev, under the bus, to the ground drop of its own reverse-termination block (``tests/cases/faults/output_shorted.patch``)
     - lvs of output_line
