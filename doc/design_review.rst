Design review
=============

This table holds every fault found in the plan of the 3x2 tapered matrix DA, with the case that shows it, the fix and the test or run that covers it. Findings R1 to R11 come from the first review of the plan. Findings C1 to C4 come from the review of the DC coupling added to both gain cells, which was run by a reviewer that had no part in the change and read only the specification and the plan. Findings S1 to S3 come from the second review of the plan, and E1 to E5 from the review of the change after the extracted-cell and mismatch runs. A test named here is in ``tests/`` unless the row says that it is built by a later step, and then ``signoff/pending`` holds it.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The RL termination returns the gate line to vss, so the 20 kohm bias feeds cannot lift it and every M1 is off.
     - high
     - The termination returns to vss through a cap_cmim of 20 pF or more, and the termination module codes equation (37) with that block.
     - ``test_line_levels_against_the_bench`` (``tests/test_rf_bench.py``) holds the gate, central and output line levels of the model within 20 mV of the .op of the rf bench on the xschem schematic of the DA, with its bias cell, at all 45 corners.
   * - R2
     - The central line has no DC feed and no termination, so M3 is off or, fed from vdd, draws about 55 mA a cell.
     - high
     - R6 returns the forward end to vdd, the reverse end is terminated through a cap_cmim, and each M3 gate is DC blocked and fed on its own. cs_cell now holds its block CB and feed RB.
     - ``test_saturation_margin_at_low_supply`` holds M3 and its cascode in saturation with their own feed at every process corner, and ``test_line_levels_against_the_bench`` holds the central line's levels to the .op of the whole DA at 45 corners. The tier-1 to tier-2 flatness run is not built (pending ``cartis:test:tier_flatness``).
   * - R3
     - The central line's node capacitance, with the Miller term of a common-source tier 2, leaves S21 near 6 dB.
     - high
     - cs_cell is a cascode, and the budget gains a central-line row.
     - cs_cell is drawn as a cascode and passes LVS. ``test_predicted_midband_s21_against_the_bench`` holds the predicted mean S21 from 3 to 5 GHz within 1.5 dB of the rf bench's .sp on the schematic at all 45 corners.
   * - R4
     - The output line has no back termination, so S22 is about -2 dB.
     - high
     - The far end of the output line is terminated through a cap_cmim. See also S2.
     - S22 of the rf bench on the schematic at every corner, in ``signoff run`` (row s22 on the schematic). The output line is not laid out (pending ``cartis:cell:output_line``).
   * - R5
     - With R2 = 88 ohm and the DC blocks, S11 misses at 1 GHz.
     - high
     - The tool chooses R2 and the R1 and L1 knee from S11 and noise together.
     - The termination cases in ``tests/cases/analysis/termination`` (the reference's 250 and 88 ohm worked by hand at 1, 4 and 8 GHz) and ``test_agrees_with_ac_of_kit_parts``, which runs the network of rppd, inductor2 and cap_cmim in ngspice .ac and holds the module within 2% at 1, 4 and 8 GHz. The choice of R1, R2 and L1 from S11 and noise comes with the sizing (pending ``cartis:chain:size``).
   * - R6
     - The average noise figure comes out near 9.5 dB.
     - high
     - M1 may take up to 330 fF of the gate-line section, gm1 times the cascaded cell's load exceeds 1, and a shunt-peaking inductor2 is allowed in that load.
     - ``test_cascaded_transconductance_against_hand_product`` holds gm1 times the load above 1 and the cell's gmT to the product of its small-signal parameters within 15%. ``test_model_noise_figure_against_the_bench`` holds the tool's NF at 1 and 8 GHz within 1 dB of .noise on the schematic of the DA at tt.
   * - R7
     - The project's extraction of an inductor-bearing cell would hold under half of Magic's capacitance.
     - high
     - The extraction writes each spiral's capacitance as explicit capacitors, and the model leaves it out on request.
     - ``signoff run`` passes drc, lvs and pex of spiral_test on the project's own netlist, and ``test_spiral_capacitance_against_hand_calculation`` holds the written capacitance to a hand calculation within 20%.
   * - R8
     - lEstim and rEstim of the PCell are fixed defaults, so the inductor invariant against them can never pass.
     - high
     - L is held to a second spiral formula and R to a hand calculation, and lEstim and rEstim only at the PCell's default geometry.
     - ``tests/test_inductor.py``: L against a segment summation within 10% at the gate-line spiral, R against a hand calculation within 5%, and L and R against lEstim and rEstim at the PCell default (L misses by 53%, a listed miss).
   * - R9
     - With a constant-gm bias, resistor corners move S21 by up to 5 dB and the current to 46 mA if R_B is rhigh.
     - medium
     - R_B is rppd, the body of the gain-cell loads.
     - bias_cell is drawn with R_B in rppd and passes drc, lvs and pex. ``test_gm_spread_over_corners_and_temperature`` holds the gm of M1's replica within 2.5% over five corners and -40 to 125 C on the extracted cell (see Bias cell). The corner crossings with the resistor corners are not run (pending ``cartis:test:corner_crossings``).
   * - R10
     - With an empty HOME ngspice cannot find the kit's models.
     - medium
     - Every run folder gets a .spiceinit copied at run time from the kit.
     - ``test_operating_point_with_empty_home`` and CI, which runs with an empty HOME.
   * - R11
     - The datasheet and the gmT test read files written only later.
     - medium
     - ``make`` extracts the gain cells with ``signoff extract``, and the datasheet is written in ``make test`` after the sign-off run.
     - ``.ci/run`` on a clean clone. The datasheet writer is not built (pending ``cartis:view:datasheet``).

Review of the DC coupling in the gain cells
-------------------------------------------

The change puts a cap_cmim between M1's drain and M2's gate in the tier-1 cell, with M2's gate fed from a bias port, and gives the tier-2 cell its own block and feed at M3's gate and a cascode gate port. The reviewer ran one cell at a time in ngspice at tt and at the corners, with an ideal constant-gm bias.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - M1's Miller capacitance through RL loads the gate line: Cin is about 363 fF with RL = 80 ohm at 1 GHz against the 330 fF budget, and 517 fF with 200 ohm, which brings the section cutoff to 12.3 GHz. The three columns load the line unequally, and their input conductance costs 3 to 5 dB of drive at the last gate at 8 GHz.
     - high
     - Budget Cin = Cgs + Cgd (1 + gm1 RL_k) for each column and carry its conductance into the gate-line loss; shrink M1 or put a common-gate device under RL. Open until the sizing step.
     - ``test_tier1_input_capacitance_within_budget`` in ``tests/test_cells.py``, a listed miss (xfail) at the first-budget sizes, and the test of the same name in ``tests/test_columns.py``, which holds each extracted column to tau / 50 ohm less the spiral ends at the sized design. It is a listed miss at 577 fF against 494.5 to 516.1 fF at the sizes of the bias-aware sizing (``signoff sim signoff/matrix_da.toml columns --corner tt``). Runs: ``doc/review/coupling_change/r04_*``, ``r13_*``.
   * - C2
     - With the cascode gate tied straight to vdd, 0.2 to 1 nH of supply wiring gives the tier-2 output a negative conductance (down to -24 mS near 22 GHz with 0.5 nH), so the output line could oscillate although an ideal bench shows nothing.
     - medium
     - The cascode gate is fed through RC (rppd, 1 kohm) and decoupled by CD (cap_cmim, 1 pF) inside cs_cell.
     - ``test_cascode_output_stays_passive_with_supply_inductance`` at 0.2, 0.5 and 1 nH from 0.1 to 30 GHz, with the planted patch ``cascode_gate_direct.patch`` that must drive the conductance negative. Runs: ``doc/review/coupling_change/r07_*`` to ``r09_*``.
   * - C3
     - A fixed 2 pF block against M3 widths scaled by a_k skews the taper by about 3%.
     - low
     - The block of cs_cell_k scales with a_k.
     - ``test_column_transconductance_follows_the_taper`` holds the extracted columns' tier-2 transconductance to a_k within 3% at 1 GHz (bench ``benches/columns.sp``). Run: ``doc/review/coupling_change/r10_*``.
   * - C4
     - The two coupling dividers cost 1.2 to 1.8 dB of S21, and the kit's cap_cmim model carries no bottom-plate capacitance.
     - low
     - The sizing budget carries both dividers. The extraction counts the bottom plate's Metal5 capacitance as wiring.
     - ``test_predicted_midband_s21_against_the_bench`` holds the prediction to .sp on the schematic at 45 corners. The extracted DA does not exist yet (pending ``cartis:cell:matrix_da``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - M2's gate sits at M1's drain, so the load taper and the supply set M2's bias, and the column meant for the most current is nearly off.
     - high
     - cap_cmim CC couples M1's drain to M2's gate, and rhigh RB feeds that gate from the port vb. Fixed in cascaded_cell.
     - ``test_m2_bias_does_not_follow_the_load_taper`` (RL scaled by 2/3 and 4/3), ``test_saturation_margin_at_low_supply`` (5 process corners, -40, 27 and 85 C, 1.08 V), and the ``cells`` bench run by ``signoff sim`` on the extracted cells at 5 corners and 3 supplies.
   * - S2
     - Held. The line alone gives -8.4 dB at 1 GHz in either taper direction, and a 10 nH choke with large blocks gives -5.5 to -7.0 dB. With the termination at 0.8 and 1.2 times its value and the choke, rfout block and termination block searched together, the best worst case from 1 to 8 GHz is about -10.1 dB (112.5 ohm, 8 nH, 4.48 pF rfout block, 1.99 pF termination block). The reverse termination takes 37% (impedance falling forward) or 73% (rising) of the output power at 1 GHz, which costs about 2 dB or 5.7 dB of S21.
     - high
     - The output line's impedance falls towards rfout. Its reverse termination, choke, rfout block and termination block are sized together as one matching network against the termination at plus and minus 20%, and the S21 budget counts the termination's share of the signal. With those parts alone about -10 dB is reachable, so a matching element is added or the -11 dB budget row is replaced by -10 dB in the sizing step.
     - S22 of the rf bench on the schematic at 45 corners (row s22 of ``signoff run``), and ``test_s22_at_resistor_corners``, which runs the rf bench with every resistor at its bcs and then its wcs corner and holds S22 under the specification's -8 dB. The output line is not laid out (pending ``cartis:review2:output_match``). Runs: ``doc/review/second_review/c2_*``.
   * - S3
     - Held in kind, half in size. With 0.2 nH in the source return of a 2 mA M1 the input conductance at 8 GHz is 1.8 mS (207 fF device) to 3.1 mS (311 fF device), against the 5.3 mS of the case, because only the gate-to-source part of the input capacitance is degenerated. That is 0.4 to 0.6 dB a cell, 1.1 to 1.9 dB for three. The kit's RF mode (rfmode=1) adds about 35 ohm of gate resistance, which gives more loss at 8 GHz than 0.2 nH does.
     - high
     - Each M1 source returns to vss through 0.1 nH or less. The project's extraction adds series inductance from drawn length for RF wires and vss returns, the gate-line budget counts G = w^2 gm Ls Cgs a cell, and the rf bench states whether it uses rfmode=1.
     - Not built (pending ``cartis:review2:wire_inductance``). Runs: ``doc/review/second_review/c3_*``.

Review of the architecture change after the whole-DA study
-----------------------------------------------------------

A whole-DA simulation of the first-budget cells showed the upper band collapsing, and the plan changed: the gate line is terminated in a match, the central line's reverse end is open, the columns are re-sized with equal loads, the lines are padded towards synchronism and vdd is fed through a stated 1 nH with a damped decoupler at R6's return. Rows A1 to A3 are the study runs that found the causes, and A4 to A7 came from the review of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The reference's RL termination mismatches the gate line and leaves a standing-wave notch near 5 GHz.
     - high
     - The sizing chooses the termination against S11 and NF; the reference's values stay as the termination module's case.
     - ``test_agrees_with_ngspice`` holds the matrix model to the ngspice bench on the first-budget design, which keeps the reference's termination, at three corners. The sizing's termination lever and its figures are in ``doc/sizing.rst``. S11 of the rf bench on the schematic at 45 corners is the row s11 of ``signoff run``, and ``test_line_levels_against_the_bench`` holds the gate-node levels.
   * - A2
     - A matched reverse end on the central line sends the backward waves of the taper into the forward sum, which cancels it near 5 GHz.
     - high
     - The central line's reverse end is open.
     - The hand cases ``tapered_da_open`` and ``tapered_da_matched`` in ``tests/cases/analysis/matrix`` (S gm Z0 against 3.2 dB less), and ``test_node_budgets``, which holds the sized design's reverse end open. The flatness run of tier 1 into tier 2 is not built (pending ``cartis:test:tier_flatness``).
   * - A3
     - Columns tapered by RL differ in phase by 17 degrees at 8 GHz.
     - medium
     - RL is equal in every column and M2's width and current set a_k.
     - ``test_columns_follow_the_taper`` holds the model's column transconductances of the sized design to a_k within 3% at 1 GHz and the tier-1 phases within 5 degrees at 8 GHz. ``test_column_transconductance_follows_the_taper`` and ``test_tier1_phases_agree_at_8ghz`` in ``tests/test_columns.py`` hold the extracted columns to the same limits.
   * - A4
     - NF misses after extraction, and S22 has no lever left.
     - high
     - NF and S22 are at-risk rows; the sizing records its attempts.
     - ``doc/sizing.rst`` gives the sized design's figures and three recorded attempts (``cartis size --attempt balanced``, ``current`` and ``delta``). The rf bench with bias_cell on the schematic at 45 corners holds NF and S22 under their limits (rows nf and s22 of ``signoff run``); the extracted DA does not exist yet (pending ``matrix_da:spec:nf``, ``matrix_da:spec:s22``).
   * - A5
     - R6 returns to an undecoupled vdd, and 1 nH of supply inductance ruins S11 and K.
     - high
     - A decoupler of 150 pF in series with rppd (Q of 1 against 1 nH) sits at R6's return, and the model feeds vdd through the specification's 1 nH.
     - ``test_decoupler_damps_the_supply_inductance`` holds Q under 2 from the kit's part values, and ``test_supply_inductance_reaches_the_model`` shows the model seeing it. ``test_every_row_holds_with_the_supply_inductance`` runs the rf bench with 0.5 and 1 nH in series with vdd at 45 corners and holds every binding row, and ``test_vdd_node_impedance_peak`` sweeps the vdd node's impedance at R6 from 0.1 to 30 GHz by .ac and holds its peak under the damped tank's bound.
   * - A6
     - The central line's reverse-end node can't hold its column at the gate line's delay.
     - high
     - Z0c is chosen from the tightest node, the reverse-end column runs at no more than 40 uA/um, and the other nodes are padded.
     - ``test_node_budgets`` holds every node of the three lines to tau / Z_k within 3% and the reverse-end density to 40 uA/um; ``test_reverse_column_margins_in_ngspice`` runs an .op of the bench at ss, -40 C and 85 C, 1.08 V and holds M3 and MC of column 2 to 100 mV of margin and to the model within 20 mV.
   * - A7
     - The noise figure's reference temperature is not stated.
     - medium
     - NF is taken against a 50 ohm source at 290 K at every corner, in the model and in the bench.
     - ``test_hot_or_cold_attenuator_against_a_290_k_source`` (the model) and ``test_noise_figure_at_85c_against_290k`` (the bench, from its printed output noise).

Review of the change after the extracted-cell and mismatch runs
---------------------------------------------------------------

With the extracted columns and bias cell in the DA's netlist the sized design lost 3.4 dB of least S21, and in 30 mismatch samples its S21 at 4 GHz spread from -5.7 to 16.9 dB at tt. The plan gained a mismatch budget for the bias cell, a sizing loop on extracted cells, the lines as cells of their own and a floorplan, and one reviewer who had no part in the change read the requirements and the changed plan and ran single-device and coupling checks in ngspice. The rows below are those of the bias cell, of the sizing on extracted cells, of the lines and of the passive corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - A flat 2% target for every output current costs more current than the budget holds.
     - high
     - Each output's sigma is budgeted by hand from the kit's mismatch card against about 3% for the error common to every column, and the bias cell's current counts in the supply current that the sizing judges.
     - ``test_hand_sigma_against_100_samples`` holds the hand sigma of each output within a factor of 1.5 of 100 mismatch samples of the extracted cell (0.96 to 1.04 times), and ``test_hand_sigma_against_the_samples`` does so for 30, where seeds 1 to 30 read low and vg1 and vb2_0 fall past the factor (a listed miss). The 3% budget is missed (7.6 to 8.0%, ``test_output_sigma_within_the_budget``), and so is the plan's 2.5 mA for the cell (4.99 mA at tt, 27 C, 1.2 V on the pass-5 sizing, ``test_supply_current_within_the_plan``), both listed. The supply current of every tt sample is run by ``make mismatch`` (17.72 to 24.56 mA).
   * - E2
     - A longer channel on the loop's pair breaks constant-gm tracking.
     - high
     - MN1 and MN2 keep 0.13 um with K = 4, MN1 at M1's density, and only the mirrors are longer (0.26 um).
     - ``test_gm_spread_over_corners_and_temperature`` on the extracted cell with the new sizes: M1's gm spreads -1.5% to +1.1% over 5 corners and -40 to 125 C against 2.5%, and moves +0.34% from 1.08 to 1.32 V against the 1% bound (``test_gm_over_the_supply_range``), on the pass-5 sizing.
   * - E3
     - sigma(L) of every instance is missing from the hand calculation.
     - medium
     - The budget adds 3% / sqrt(N) for a 0.13 um device of N fingers, every replica has 9 fingers, and the bias bench writes the biased devices finger by finger, as the extraction does.
     - ``test_device_terms_by_hand`` checks the three terms of one device by hand, and ``test_hand_sigma_against_the_samples`` holds the budget with the L term against the samples of the extracted cell.
   * - E4
     - The sizing loop can't run in the make chain as written, because ``make`` sizes before it draws or extracts.
     - medium
     - The extracted cells' capacitance per um of device width is a generated table, design/parasitics.json, written by ``make parasitics`` from the drawn columns and committed with its generator. ``make`` sizes and predicts with the committed table, and the loop (size, draw, extract, refit) is run by hand outside CI.
     - ``tests/test_parasitics.py`` refits the table from the columns that ``make`` extracts and fails on a move of more than 2%, and ``tests/test_extracted_model.py`` holds the model with the table to the rf bench on the netlist with the extracted columns and bias cell within 0.5 dB of S21 and NF at three corners.
   * - E5
     - The slow hot mismatch target is never run by sign-off.
     - low
     - A row of the project's own, s21_mismatch_slow, takes 30 samples at ss, 85 C, 1.08 V.
     - The row runs in ``signoff run`` on the schematic until matrix_da is laid out, and ``make mismatch`` runs the same samples on the netlist with the extracted columns and bias cell. The schematic holds 10.38 dB at least and the netlist with the extracted cells 7.71 dB.
   * - E6
     - The output-line short has no shield to short to, since the shield lies under the gate line only.
     - low
     - The fault output_shorted bridges the line's reverse end out_rev in Metal1, under the bus, to the ground drop of its own reverse-termination block (``tests/cases/faults/output_shorted.patch``).
     - The [[fault]] entry output_shorted in ``signoff run``, which lvs must catch on output_line. In a trial run of the patched script lvs failed on the joined out_rev and vss while drc passed. The fault rl_open (R1 left off the gate line's bus) is caught by lvs on gate_line in the same way.
   * - E7
     - A fixed coupling bound of 0.01 on one pitch costs area.
     - low
     - Each pair of spirals of a line has its own bound, 4.742 times its drawn k (two significant figures), from a study with the computed couplings as top-level K elements at tt 27 C 1.2 V, ss 85 C 1.08 V and ff -40 C 1.32 V. The drawn couplings cost 0.042 dB of least S21 at each corner, and every pair at its bound 0.197 dB at most (``doc/review/coupling_study``).
     - ``tests/test_coupling.py`` computes every pair's k from the drawn GDS of each line against ``design/coupling_bounds.toml``, with a k just past its bound, a missing pair and a garbled file. Pairs across lines need the top layout and are not computed (``cartis:coupling:across_lines``). ``signoff sim`` drops a top-level K, so the study runs its own deck (``cartis:chain:coupling_in_signoff``).
   * - E8
     - The slow-passive crossings are not judged, and the constant-gm bias follows rppd, which tracks RL but not the 50 ohm lines.
     - high
     - The matrix model and the rf bench take the kit's resistor and capacitor corners, the specification lists the seven crossings with their own targets (8.5 dB of least S21, 7.5 dB of NF), and the sizing judges the two crossings of ss with res_wcs and cap_wcs at 85 C and -40 C, 1.08 V.
     - ``tests/test_passive_corners.py`` holds the model to the rf bench at ss, 85 C, 1.08 V with wcs passives on the schematic and on the netlist with the extracted cells (S21 and NF within 0.5 dB, the move from typical passives within 0.3 dB and of the same sense). ``tests/test_size.py`` gives the judge crossing figures just past each target. ``make crossings`` runs the rf bench at the seven crossings on the netlist with the extracted columns and bias cell, and the table is in Sizing (section Corner crossings).
   * - E9
     - S22 passed -8 dB at three cap_wcs crossings on the drawn output line.
     - high
     - The model takes the drawn lines' parasitics, and the output pads leave room for their wiring.
     - ``tests/test_crossings_drawn.py``, ``tests/test_extracted_model.py``
