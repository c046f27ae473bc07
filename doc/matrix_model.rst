Matrix model
============

Equation (14) of A Low-Power Tapered Matrix Distributed Amplifier for Ultra-Wideband Applications (section 3-1) gives the gain of the matrix as one number. It can't size this block, because the gain falls across the band through line dispersion, unequal node delays and the internal poles of the columns. The matrix model (``cartis/analysis/matrix.py``) simulates the whole 3x2 DA of a design file over frequency, at one process corner, temperature and supply, and it is the judge that the sizing step will use.

Parts
-----

Every part of the design file is kept, and scikit-rf joins them (``cartis/analysis/network.py`` builds each part as a network and hands the node list to ``skrf.circuit.Circuit``, which also propagates the noise waves).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Model
   * - inductor2 spiral
     - the project's pi model (series R and L, half the shunt capacitance at each end)
   * - rppd, rhigh
     - resistance at the circuit temperature and end capacitances from the kit's model card (``cartis/passives.py``), with 4kT/R noise
   * - cap_cmim
     - capacitance of the model card with its 55 mohm in series; a cap_cmim to vss is a bare capacitance
   * - grounded-source transistor (M1, M2, M3)
     - two-port of its admittance at the operating point: gm, gds, Cgg, Cgd, Cdg, Cdd from the gm/ID table, the table's gate resistance in front and the table's drain noise current
   * - cascode transistor (MC)
     - three-terminal admittance with gmb and all nine capacitances, gate resistance and drain noise
   * - bias and supply
     - every bias port at AC ground through its feed; vdd through the design's supply inductance (or the one given on the command line)
   * - extracted cells (``--parasitics``)
     - the capacitance that the extraction adds to each column cell, from ``design/parasitics.json`` at the widths of the design being run (see With the extracted cells below)

Operating point
---------------

The bias is that of the bench. A diode-connected replica sets each gate at the current density of the device's design current, read from the table at VDS = VGS. M1 then settles at the VDS its load leaves, M2 at the central-line level that R6 and the spirals leave, and the cascode at the level where M3 and MC carry the same current, with MC's gate at vdd. The line levels, each device's VGS, VDS and current, and the supply current are printed.

The tables are swept with the source on the bulk, but MC's source sits about 0.4 to 0.8 V above it at the corners of ``design/predicted.csv``. Its threshold is raised by the body effect in its square-root form, gamma (sqrt(phi + VSB) - sqrt(phi)), and MC is read from the table at VGS less that shift. The body factor gamma is fitted to each table for each length and swept VDS, from the points of weak inversion (gm/ID within 90% of its peak). There gmb/gm equals gamma / (2 sqrt(psi)), and the surface potential psi rises by dVGS / (1 + gmb/gm), so (gm/gmb)^2 is a line in psi of slope 4 / gamma^2. phi is then set so that the slope at zero VSB, gamma / (2 sqrt(phi)), equals the table's gmb/gm at MC's point, and MC's gmb is scaled by sqrt(phi / (phi + VSB)). A shift of gmb/gm times VSB, the slope at zero VSB carried across, would overstate it, because gmb/gm falls as VSB rises.

``test_cascode_threshold_shift_against_ngspice`` holds the current that the table gives the reference device, with its gate at vdd and its source 0.6 and 0.8 V above the bulk, within 4 mV of VGS of ngspice's at tt, 27 C and ff, 125 C. ``test_cascode_levels_at_ff_125c_against_ngspice`` holds every level of ``design/matrix_da.json`` at ff, 125 C, 1.32 V within 20 mV of the bench's .op and the three cascode midpoints within 5 mV.

Figures
-------

``cartis model run DESIGN --corner C --temperature T --vdd V`` prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - s21_min_db, s11_max_db, s22_max_db
     - least S21 and highest S11 and S22 from 1 to 8 GHz (300 points from 0.1 to 30 GHz), with the frequency of each
   * - s21_mid_db
     - mean S21 in dB from 3 to 5 GHz
   * - nf_avg_db
     - mean NF in dB over 15 points from 1 to 8 GHz, against a 50 ohm source at 290 K, with the circuit at the corner's temperature
   * - k_min, delta_max
     - least Stern K and greatest abs(delta) from 0.1 to 30 GHz, from the stability module
   * - gmt1_k, gm2_k
     - each column's current into its output line per volt at its input, output held at AC ground, in magnitude and phase at 1 and 8 GHz
   * - delay, c, z of each tap
     - the node's share of series inductance L (half of each spiral between taps, all of an end spiral), its capacitance C at 1 GHz, and sqrt(L C) and sqrt(L / C)
   * - v_NODE, id_DEVICE
     - line levels and drain currents

``--touchstone FILE`` writes the S-parameters for the stability module.

Agreement with ngspice
----------------------

The reference is the bench written from the same design file (``cartis/views/deck.py``): kit devices, the inductor2 model, replica bias, .sp from 0.1 to 30 GHz and .noise from 1 to 8 GHz (``python -m cartis.rf``). Two designs in ``tests/cases/designs`` are held to it. ``first_budget`` is the first-budget DA whose upper band collapses (S21 about 12 dB at 1 GHz and 4.9 dB at 8 GHz at tt). ``flat`` is the variant of the whole-DA study that holds 13 dB to 8 GHz at tt. The table gives model minus ngspice, from ``cartis model compare tests/cases/designs/first_budget.json tests/cases/designs/flat.json`` on the tables of ``cartis sweep``, run for the commit that brought the square-root body effect of the cascode into the model. The level column is the largest difference over the M1 drains, the taps and forward ends of the central and output lines and the three cascode midpoints. ``test_agrees_with_ngspice`` holds S21 within 1.5 dB, S11 and S22 within 2 dB, NF within 1 dB and the levels within 20 mV. The command runs every design it is given. A design whose bias the model can't solve is printed as a refusal with its design, corner, temperature and supply, the other comparisons are still printed, and the command exits 1 when any design was refused or missed a limit. ``tests/cases/designs/refused_tail.json`` and ``refused_vb2.json`` are two designs that the model once refused at ss, 85 C, 1.08 V while ngspice biased them. The first is now solved and held to the bench (``tests/test_bias_solution.py``). The second still has its vb2_2 about 1 mV past the tables' lowest VDS of 0.25 V across the PMOS mirror, and its comparison is a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 12 14 22 18 18 8 8

   * - Design
     - Corner
     - S21 at 1, 2, 4, 6, 8 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - NF at 1, 8 GHz (dB)
     - Levels (mV)
   * - first_budget
     - tt, 27 C, 1.2 V
     - +0.01 +0.01 +0.00 +0.01 +0.00
     - -0.00 +0.01 +0.02 -0.05 +0.09
     - -0.02 +0.04 -0.03 -0.00 +0.06
     - -0.00 +0.05
     - 0.9
   * - first_budget
     - ss, 85 C, 1.08 V
     - -0.07 -0.07 -0.09 -0.09 -0.10
     - -0.00 +0.00 +0.02 -0.01 +0.08
     - -0.03 +0.01 -0.04 +0.00 +0.05
     - +0.02 +0.10
     - 0.7
   * - first_budget
     - ff, -40 C, 1.32 V
     - +0.06 +0.06 +0.06 +0.07 +0.06
     - +0.00 +0.01 +0.02 -0.16 +0.10
     - -0.02 +0.03 -0.04 +0.00 +0.06
     - -0.00 +0.04
     - 1.0
   * - flat
     - tt, 27 C, 1.2 V
     - -0.05 -0.05 -0.04 -0.05 -0.04
     - +0.01 +0.04 +0.06 +0.03 +0.08
     - -0.02 +0.01 +0.04 +0.04 +0.05
     - -0.01 -0.00
     - 1.8
   * - flat
     - ss, 85 C, 1.08 V
     - -0.22 -0.21 -0.20 -0.23 -0.22
     - -0.00 +0.01 -0.03 -0.28 +0.11
     - -0.03 -0.00 +0.04 +0.04 +0.04
     - +0.01 +0.02
     - 1.0
   * - flat
     - ff, -40 C, 1.32 V
     - +0.07 +0.07 +0.07 +0.08 +0.09
     - +0.02 +0.06 +0.10 +0.31 +0.06
     - -0.04 +0.02 +0.03 +0.03 +0.06
     - -0.01 -0.01
     - 2.2

The largest S21 difference is -0.23 dB, on ``flat`` at ss, 85 C, 1.08 V. With MC's threshold shift in its square-root form, the cascode midpoints there lie within 1.0 mV of ngspice's in the same run, so the difference does not come from the cascode's level, and its cause was not traced. S11 parts by up to 0.31 dB only where it lies under -30 dB.

Three choices of the tables matter at this level. The reference device of ``cartis sweep`` has 40 fingers of 3 um, because the kit adds a fixed share per device: a 4-finger reference read about 7% more gate capacitance per width than a 40-finger device, which put S21 of the model up to 1 dB under ngspice at 8 GHz. Between the three swept VDS the table interpolates a parabola, which holds id within 0.5% and gds within 3.3% at the amplifier's operating points. M1 has 4 um fingers against the table's 3 um, which reads its gm about 5% low at the same current.

With the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~

``--parasitics design/parasitics.json`` adds to every column the capacitance that the extraction of the column cells adds (``doc/sizing.rst``, Extracted parasitics). Each figure is the table's fit per um times the width of its device in the design being run, so it follows the widths of a search. The default of every model call stays without the table. ``make`` runs ``cartis size`` and ``cartis predict`` with it (see Sizing). The figures of M1's drain, M2's gate, both outputs and the cascode midpoint are capacitances to vss on their nets. The two input figures are placed where the drawn cells hold them.

* The tier-1 input figure is taken at the port with x free, so it is mostly the capacitance from in to x times one minus the gain from in to x. In ``build/extracted/cascaded_cell_0.spice`` M1 is 67 single-finger devices with pre_layout=0. The kit's model card divides the outer fringe capacitance (cfrw) by ng, so they carry 67 times the fringe of one device of 67 fingers on the drain side as on the source side, and pre_layout=0 shortens their overlap (lov). The wiring adds 5.2 fF from in to x and 12 fF from in to vss. The model places a capacitor between in and x at the value that gives its own cell the table's figure at the table's 1 GHz (21 fF on each M1) and takes it off the x figure. As a shunt at the gate the figure would keep its Miller capacitance of 1 GHz up to 8 GHz, where the drain's gain has fallen and its phase turns part of the coupling into loss.
* The tier-2 input figure goes on g3 behind CB, raised until the cell's input shows the figure, because most of it is M3's gate wiring (21 fF from g3 to vss against 6 fF from in to vss in ``cs_cell_0``), which divides the signal with CB.

``--shunts`` puts every figure to vss on the net the table names instead, and ``--per-column`` takes each column's own figures in place of the fit.

The reference is ``benches/rf.sp`` on ``build/mixed/matrix_da.spice`` (``make mixed``), the netlist of the whole DA with the extracted column cells and bias cell, at the three corners. The model takes its bias from the bias cell solved on the tables. ``tests/test_extracted_model.py`` holds S21 at 1, 2, 4, 6 and 8 GHz and NF at 1 and 8 GHz within 0.5 dB, S22 within 2 dB, and the gate, central and output taps within 20 mV. S11 is printed but not held, because the bench's falls to -32 to -44 dB at 4 GHz over the three corners, where a few dB mean nothing. The table gives model minus ngspice from ``cartis model compare design/matrix_da.json --netlist build/mixed/matrix_da.spice`` without the table, with ``--parasitics design/parasitics.json --shunts`` and with ``--parasitics design/parasitics.json``, on the build of the committed ``design/matrix_da.json`` and ``design/parasitics.json``, after the sizing loop's third pass.

.. list-table::
   :header-rows: 1
   :widths: 16 22 30 16 8

   * - Corner
     - Model
     - S21 at 1, 2, 4, 6, 8 GHz (dB)
     - NF at 1, 8 GHz (dB)
     - Levels (mV)
   * - tt, 27 C, 1.2 V
     - without the table
     - +0.59 +1.22 +3.04 +2.94 +3.56
     - -0.08 -0.66
     - 1.8
   * - tt, 27 C, 1.2 V
     - shunts on the table's nets
     - +0.20 +0.35 +0.28 +0.51 +1.01
     - -0.01 -0.30
     - 1.8
   * - tt, 27 C, 1.2 V
     - with the table
     - -0.03 +0.00 +0.06 +0.21 +0.14
     - +0.00 +0.06
     - 1.8
   * - ss, 85 C, 1.08 V
     - without the table
     - +0.33 +0.96 +2.87 +2.67 +3.39
     - -0.05 -0.71
     - 2.5
   * - ss, 85 C, 1.08 V
     - shunts on the table's nets
     - -0.04 +0.13 +0.10 +0.30 +0.87
     - +0.02 -0.31
     - 2.5
   * - ss, 85 C, 1.08 V
     - with the table
     - -0.27 -0.21 -0.14 +0.02 -0.03
     - +0.03 +0.10
     - 2.5
   * - ff, -40 C, 1.32 V
     - without the table
     - +0.76 +1.40 +3.09 +3.13 +3.62
     - -0.09 -0.62
     - 1.5
   * - ff, -40 C, 1.32 V
     - shunts on the table's nets
     - +0.34 +0.47 +0.34 +0.64 +1.08
     - -0.02 -0.28
     - 1.5
   * - ff, -40 C, 1.32 V
     - with the table
     - +0.10 +0.12 +0.14 +0.29 +0.24
     - -0.02 +0.03
     - 1.5

Without the table the model reads S21 0.3 to 3.6 dB above the bench on the extracted cells, and with it within 0.29 dB (ff, 6 GHz). The levels of the bias cell solved on the tables lie within 2.5 mV of the extracted bias cell's. ``make mixed`` has to follow the build for the comparison, and ``cartis model compare`` refuses a netlist whose column widths are not those of the design. With ``--per-column``, each column's own figures, S21 parts from the fit by up to 0.37 dB at 8 GHz on the committed design, past the 0.25 dB that ``test_fitted_figures_against_each_columns_own`` allows (a listed miss), because the tier-2 input figure spreads from 0.39 to 0.57 fF/um over the columns.

Line figures
------------

The delay and impedance at the nodes of one line are held to a bench of that line's netlist alone (``python -m cartis.lines NETLIST``), so that a drawn line can be judged before the whole DA is run on it. The test runs it on the drawn line as the project's extraction writes it with the inductance of its leads (``build/pex/leads/CELL.spice``), and it runs as well on the schematic's netlist (``build/netlist/CELL.spice``) by hand. A drawn line is known only at its ports, so every figure is one that the ports give. A port is placed on every node in the order the wave runs: rfin and the gate taps, the central taps from the open reverse end, and the output taps and rfout. An .sp sweep from 0.25 to 8 GHz in 32 points gives S, which is turned into the impedance matrix with rfin and rfout held in 50 ohm, as in the amplifier, and every tap loaded by its columns alone. The figures are read at 1, 4 and 8 GHz.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - delay_NODE
     - -arg(v_NODE / v_first) / omega for every node after the first, with a current into the first node, unwrapped from 0.25 GHz. It is the phase delay that lines up the columns' currents.
   * - impedance_TAP
     - the driving-point impedance at the tap, compared as a complex number, so that 5% holds its magnitude within 5% and its phase within about 3 degrees

The sqrt(L C) and sqrt(L / C) of each tap (see Figures) are not used, because a drawn line has no share of series inductance to read.

The columns sit as in the DA at tt, 27 C and 1.2 V. They are the cells of ``build/extracted``, biased by the extracted bias cell on an ideal supply. A column pin on another line is held at AC ground by 1 F and takes its DC level through 1 kH from a copy of that line from ``build/netlist``, so every column carries its current of the DA. The model's figures come from ``line_model``: the same line with the ends of the whole model, the columns with the fitted figures of ``design/parasitics.json``, the drawn line's wiring and leads where ``--line-parasitics`` gives their table and their far sides, vdd and the bias ports at AC ground, and the bias cell solved on the tables. ``tests/test_line_figures.py`` holds every figure within 5%.

.. list-table::
   :header-rows: 1
   :widths: 18 22 24 24 12

   * - Line
     - Netlist
     - Worst delay
     - Worst impedance
     - ngspice (s)
   * - gate_line
     - build/netlist
     - 0.65% (gate_2, 1 GHz)
     - 0.53% (gate_0, 8 GHz)
     - 3.4
   * - gate_line
     - build/pex/leads
     - 1.33% (gate_2, 8 GHz)
     - 3.53% (gate_2, 8 GHz)
     - 4.8
   * - central_line
     - build/netlist
     - 2.45% (central_1, 8 GHz)
     - 7.57% (central_0, 4 GHz)
     - 3.9
   * - central_line
     - build/pex/leads
     - 2.99% (central_1, 8 GHz)
     - 9.82% (central_1, 4 GHz)
     - 3.6
   * - output_line
     - build/netlist
     - 0.83% (out_1, 8 GHz)
     - 0.55% (out_0, 8 GHz)
     - 3.2
   * - output_line
     - build/pex/leads
     - 2.28% (rfout, 1 GHz)
     - 4.18% (out_0, 8 GHz)
     - 4.0

The drawn lines run against the model with the drawn lines' table (``--line-parasitics design/line_parasitics.json``, see Sizing, section The drawn lines), the schematic lines against the model without it, on the committed design. On either netlist four impedances of the central line lie past 5% (5.5 to 9.8% on the drawn lines), and on the drawn line they are the listed misses of the test (see The three lines as cells). On the design of pass 5 (see Sizing, section The sizing loop), with the line taken out, the columns on the central taps showed 10 to 25% more conductance at 4 and 8 GHz in the extracted cells than in the model. Column 2 also showed 243 fF there at 1 GHz against 228 fF with the fit and 238 fF with its own figures, which is the spread of the tier-2 input figure (see With the extracted cells). The cause of the extra loss was not traced.

One spiral of the gate line's ends (0.855 nH) between two capacitors of 130 fF, with its own 85 fF, has a sqrt(L C) of 17.2 ps. The bench gives 16.9, 17.3 and 18.4 ps at 1, 4 and 8 GHz, and the test holds it within 10%.

Hand-worked cases
-----------------

``ideal_amplifier`` joins lines of ideal L and C sections and ideal transconductors with the same code, and four cases in ``tests/cases/analysis/matrix`` hold it to the paper: a uniform line's phase equals its summed delay, a conventional DA gives N gm Z0 / 2, the tapered DA with an open reverse end gives S gm Z0 (equation (13)), and the same DA with a matched reverse end loses 3.2 dB to the reverse resistor.

Run time
--------

``cartis model benchmark DESIGN`` times the model's S-parameters (operating point and 300 points from 0.1 to 30 GHz) against ngspice's .sp of the same bench, run one after the other in one process. On the first-budget design at tt the model took 0.49 to 0.61 s and ngspice 0.19 to 0.29 s, a ratio of 180 to 320% over three runs, against an aim of 1%. scikit-rf's circuit solves one matrix of every network port for each frequency, where ngspice factors a sparse matrix of 60 nodes.
