inductor2 model
===============

Every inductor of the amplifier is the kit's inductor2 (SG13_dev PCell), an octagonal spiral on TopMetal2 with two 30 um leads. The kit has no simulation model for it, so the project uses a lumped pi model. A series resistor and inductor join the two terminals, and the shunt capacitance of the spiral to the substrate is split into two equal halves, one at each terminal. No field solver checked this model.

The model is coded once, in ``cartis/inductor.py``, as a table of expressions that Python evaluates and that ``python -m cartis.inductor write models/inductor2.lib`` writes out as ngspice ``.param`` lines. The file ``models/inductor2.lib`` is generated and must not be edited. It holds a plain subcircuit and is read with ``.include``.

Subcircuit
----------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Connection
   * - la
     - PCell terminal LA, pin 1 (p) of ``sg13g2_pr/inductor.sym``
   * - lb
     - PCell terminal LB, pin 2 (m) of the symbol
   * - sub
     - substrate, pin 3 (B) of the symbol, which takes both shunt capacitors

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Parameter
     - Default
     - Meaning
   * - w
     - 2e-6
     - track width in metres, as xschem writes it
   * - s
     - 2.1e-6
     - space between turns
   * - d
     - 15.48e-6
     - inner diameter, flat to flat
   * - nr_r
     - 1
     - number of turns
   * - cshunt
     - 1
     - 0 leaves both shunt capacitors out, for netlists that carry the spiral's capacitance as plain capacitors

The symbol writes the instance as ``XL1 a b sub inductor2 w=... s=... d=... nr_r=... m=1``. Its template names the device ``inductor``, so every instance must set ``device=inductor2``.

Geometry
--------

The element values are computed from the geometry that the PCell draws. The width and the diameter are snapped to 10 nm and the space to 5 nm, as the PCell does. The PCell replaces a diameter under its minimum (``inductor_minD`` in ``ihp/utility_functions.py``) by the minimum without a warning, so ``cartis.inductor.spiral`` refuses such a diameter instead, and also a width under 2 um, a space under 2.1 um and a turn count that is missing, not a whole number or under 1. The message names the parameter, its value and the minimum.

The drawn conductor is followed along its centre line. Each turn is a regular octagon of mean diameter d_i + w, where the inner diameter grows by 2 (s + w + 0.01 um) a turn. A one-turn spiral is drawn entirely on TopMetal2, with its leads running from the pin edge (y = -1 um) to the turn. With two or more turns the leads are TopMetal1, pass under the outer turns and climb to the innermost turn through a TopVia2 array. Turns are joined by crossovers, one TopMetal2 overpass and one TopMetal1 underpass at 45 degrees, with a TopVia2 array at each end of the underpass. Each array is a square of cuts, (w + 0.06 um) / 1.96 um - 0.5 rounded to a whole number a side, with a tie going to the even number as in the PCell's own Python. A spiral narrower than 3.86 um therefore has a single cut at every junction.

The drawn area of each layer is the centre-line length times w, plus w/2 beyond each via centre, and its perimeter is twice the area over w plus two widths for every separate piece. Both agree within 0.1% with a GDS of the PCell drawn by KLayout at every geometry of the tests.

Inductance
----------

The spiral follows the current-sheet expression of "Simple Accurate Expressions for Planar Spiral Inductances" (Mohan, Hershenson, Boyd and Lee, IEEE Journal of Solid-State Circuits, 1999), with its octagon coefficients.

.. math::

   L_s = \frac{\mu_0 n^2 d_{avg} c_1}{2}\left(\ln\frac{c_2}{\rho} + c_3\rho + c_4\rho^2\right),
   \quad c_1 = 1.07,\ c_2 = 2.29,\ c_3 = 0,\ c_4 = 0.19

Here d_in = d, d_out = d + 2 (n - 1)(s + w + 0.01 um) + 2w, both flat to flat, d_avg is their mean and rho = (d_out - d_in) / (d_out + d_in).

The two leads are taken as antiparallel straight bars of length l = 31 um + w/2 + (n - 1)(w + s) at the pitch p of their centres, using the partial inductances of "Inductance Calculations: Working Formulas and Tables" (Grover). The bar thickness t is 3 um for TopMetal2 leads and 2 um for TopMetal1 leads.

.. math::

   L_{lead} = 2\,(L_{self} - M), \quad
   L_{self} = \frac{\mu_0 l}{2\pi}\left(\ln\frac{2l}{w+t} + 0.50049 + \frac{w+t}{3l}\right), \quad
   M = \frac{\mu_0 l}{2\pi}\left(\sinh^{-1}\frac{l}{p} - \sqrt{1 + \frac{p^2}{l^2}} + \frac{p}{l}\right)

The inductance of the model is L_s + L_lead. The coupling between the leads and the spiral is left out.

Resistance
----------

The series resistance is the DC value: each layer's centre-line length over w times its sheet resistance, plus the TopVia2 arrays in series (two at the leads and two at each crossover). Skin and proximity effects and substrate loss are not modelled, so the model overstates Q at GHz frequencies.

Capacitance
-----------

The shunt capacitance is the drawn area and perimeter of each layer times its field-to-substrate coefficients. The PCell draws a PWell block under the spiral, so the field (substrate) coefficients apply. TopMetal2 that lies over the TopMetal1 leads and underpasses is counted as if it saw the substrate, which overstates C slightly. ``cartis.inductor.drawn_capacitance`` applies the same coefficients to area and perimeter measured on a layout.

Coefficients
------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Value
     - Source in the kit
   * - TopMetal2 sheet resistance
     - 0.011 ohm/sq
     - ``libs.tech/parasitics/itf/sg13g2_typ.itf``, line 25
   * - TopMetal1 sheet resistance
     - 0.018 ohm/sq
     - same file, line 27
   * - TopVia2 resistance
     - 1.1 ohm a cut
     - same file, line 45
   * - TopMetal2 and TopMetal1 thickness
     - 3.0 um and 2.0 um
     - same file, lines 25 and 27
   * - TopMetal2 to substrate
     - 3.233 aF/um2 and 31.175 aF/um
     - ``libs.tech/magic/ihp-sg13g2-extract.tech``, lines 448 and 449 (nominal variant)
   * - TopMetal1 to substrate
     - 5.649 aF/um2 and 37.383 aF/um
     - same file, lines 397 and 398
   * - Minimum width and space
     - 2 um and 2.1 um
     - ``ihp/inductors_code.py`` (Wmin, Smin)

Element values
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - PCell default (w 2 um, s 2.1 um, d 15.48 um, 1 turn)
     - Gate-line spiral (w 8 um, s 2.1 um, d 112 um, 2 turns)
   * - L, spiral
     - 35.2 pH
     - 981.1 pH
   * - L, lead pair
     - 15.8 pH
     - 24.8 pH
   * - L
     - 51.0 pH
     - 1005.9 pH
   * - R (DC)
     - 0.648 ohm
     - 1.685 ohm
   * - C, whole spiral (half at each terminal)
     - 8.23 fF
     - 93.7 fF
   * - centre-line length (TopMetal1 share)
     - 117.8 um (0)
     - 950.8 um (117.6 um)
   * - TopMetal2 area and perimeter
     - 235.6 um2, 239.6 um
     - 6793 um2, 1730 um
   * - TopMetal1 area and perimeter
     - none
     - 1069 um2, 315 um
   * - TopVia2 cuts
     - none
     - 64

Checks
------

The tests in ``tests/test_inductor.py`` hold the model to the figures below. Their cases, with the worked arithmetic, are in ``tests/cases/inductor/``.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Check
     - Limit
     - Result
   * - L against a segment summation of the drawn centre line, at the gate-line spiral
     - 10%
     - 926.1 pH, model 8.6% higher
   * - R against the hand calculation from drawn length
     - 5%
     - 1.685 ohm, equal
   * - L against lEstim (33.303 pH) at the PCell default
     - 15%
     - 53% higher, listed as an expected failure
   * - R against rEstim (577.7 mohm) at the PCell default
     - 15%
     - 12% higher
   * - ``models/inductor2.lib`` in ngspice at 10 MHz, cshunt 0 and 1, against Python
     - 1% (L, R), 2% (C)
     - within 0.1%
   * - centre-line length against the KLayout-drawn metal area over w
     - 5%
     - within 3.5% at 1, 2 and 3 turns, the difference being the metal past the via centres

The segment summation follows "Design of Planar Rectangular Microelectronic Inductors" (Greenhouse, 1974). It adds Grover's self inductance of every straight segment of the centre line and the mutual inductance of every pair of segments from Neumann's formula for filaments, so the octagon's 45-degree pairs and the lead-to-spiral coupling are included. It serves the tests and the coupling of two spirals (see Mutual inductance of two spirals). Because the current-sheet expression treats the turns as thin sheets, the summation with the 3 um TopMetal2 thickness comes out lower. For 1 nH spirals of one and two turns the model is higher by 13 to 17% at w = 3 um, 11 to 13% at w = 5 um and 8 to 10% at w = 8 to 10 um, and with the thickness set near zero the two agree within 2.5%. The model therefore overstates L, most for narrow tracks, and the 10% check holds only for tracks of about 8 um and wider. ``test_narrow_track_against_segment_summation`` keeps two such cases (5 um and 3 um tracks, 11% and 13% above the summation) as listed misses.

lEstim and rEstim are fixed defaults of the PCell and do not follow its parameters, so they are compared only at the default geometry. The spiral term alone (35.2 pH) lies within 6% of lEstim, which suggests that lEstim leaves out the leads, but the kit does not say how it was obtained.

Mutual inductance of two spirals
--------------------------------

``cartis.inductor.coupling`` gives the mutual inductance M of two inductor2 instances placed in one cell and their coupling k = M / sqrt(L1 L2). Each spiral is given by w, s, d and the number of turns, and each placement by the offset of the PCell origin, a rotation by a multiple of 90 degrees and an optional mirror. They are applied as KLayout applies an instance transformation, with the mirror at the x axis first, then the counter-clockwise rotation and then the offset. The PCell origin lies on the spiral's axis at the middle of the pins, 1 um above their edge, with LA at negative x, LB at positive x and the outer turn from y = 30 um. M is Neumann's formula summed over every pair of centre-line segments of the two spirals, with the current running from LA to LB in both, so its sign follows the winding. L1 and L2 are the segment summations of each spiral described above, which puts M and both self inductances on the same footing. Two equal spirals of the same orientation placed side by side couple with a negative M. Spirals whose metal touches or overlaps are refused. A rotation that is not a multiple of 90 degrees and a geometry that ``cartis.inductor.spiral`` refuses are refused as well, with the argument named in the message. M of a pair of 3-turn spirals takes about 0.03 s, and about 0.06 s at 5 turns. The self summations add 0.06 s (3 turns) to 0.25 s (5 turns) a spiral the first time and are then cached.

The tests in ``tests/test_inductor_coupling.py`` hold the summation to the checks below. Their cases, with the worked arithmetic, are in ``tests/cases/inductor_coupling/``.

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - Check
     - Limit
     - Result
   * - Two parallel 100 um filaments 20 um apart, same and opposite current, against Grover's closed form
     - 1%
     - +29.853 pH and -29.853 pH, within 0.001%
   * - Two coplanar 100 um squares with a 50 um gap, both counter-clockwise, against the sum of Grover's filament pairs
     - 1%
     - -4.398 pH, within 0.001%
   * - Placed centre line against the KLayout-drawn instance under all eight transformations
     - 0.01 um
     - every sample on the drawn metal, LA and LB labels in place
   * - M with the two spirals given in either order, and with both turned by 180 degrees
     - 1e-9, relative
     - equal

The coupling figures of the earlier study for two 200 um, 3-turn spirals (w = 8 um, s = 2.1 um) side by side are reproduced when 200 um is read as the outer size, flat to flat over the metal, which makes d = 143.56 um. The gap is the clearance between the outer flats of the two spirals. Read as d = 200 um, the same gaps give a k that is 12% to 45% higher, which does not fit. ``test_side_by_side_figures`` holds k negative and its magnitude within 15% of the study's figures.

.. list-table::
   :header-rows: 1

   * - Gap
     - k, study
     - k, outer size 200 um
     - k, d = 200 um
   * - 20 um
     - 0.038
     - -0.0377
     - -0.0424
   * - 50 um
     - 0.021
     - -0.0220
     - -0.0263
   * - 100 um
     - 0.010
     - -0.0112
     - -0.0145

Extraction of an inductor-bearing cell
--------------------------------------

Magic cannot extract inductor2, and the capacitance of a pi model given as a model file is not counted as wiring by the sign-off. ``cartis.extract`` therefore extracts such a cell in four steps.

1. A KLayout script (``extract/strip_inductors.py``) copies the layout, records each inductor2 instance with its PCell parameters and the drawn area and perimeter of its TopMetal2 and TopMetal1, and replaces the instance by its two terminal pins.
2. Magic extracts the copy with the kit's set-up, with wiring capacitance and resistance, and reports the node at each terminal.
3. Each spiral is put back as an ``inductor2`` instance with ``cshunt=0``.
4. The spiral's capacitance, from its drawn area and perimeter and the coefficients above, is written as two plain capacitors, one at each terminal, to vss.

The trial cell spiral_test holds the gate-line spiral between the ports p and m. ``signoff run`` passes its drc, lvs (by the kit's KLayout deck, which signoff runs for inductor2) and pex on this netlist. ``test_spiral_capacitance_against_hand_calculation`` holds the written capacitance (93.7 fF) to a hand calculation from the centre-line length (81.5 fF) within 20%.

The bench ``benches/spiral.sp`` drives p with m and vss grounded and prints the inductance and Q seen at p. The figures below come from ``signoff sim signoff/matrix_da.toml spiral --corner tt`` on the extracted netlist and with ``--schematic`` on the model alone. Q rises with frequency because the model's resistance is the DC value, and at 8 GHz it is far above what the spiral will reach.

.. list-table::
   :header-rows: 1

   * - Frequency
     - L, extracted
     - Q, extracted
     - L, model
     - Q, model
   * - 1 GHz
     - 1.008 nH
     - 3.74
     - 1.008 nH
     - 3.74
   * - 4 GHz
     - 1.038 nH
     - 14.5
     - 1.037 nH
     - 14.6
   * - 8 GHz
     - 1.147 nH
     - 26.3
     - 1.142 nH
     - 26.4
