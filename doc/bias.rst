Bias cell
=========

bias_cell is a constant-gm reference that sets every gate level of the DA. Its core is a beta multiplier: MN1, diode-connected, and MN2, four times as wide with its source on R_B, carry equal currents from the PMOS pair MP1 and MP2. The loop settles where the gm of MN1 is about 2 (1 - 1/sqrt(K)) / R_B, with K = 4. R_B is rppd, the body of the gain-cell loads, so the gm that it sets scales inversely with the loads over resistor corners and gm x RL holds. Each output is a PMOS mirror of MP1 into a diode-connected replica with the finger width and length of the devices that it biases, fed at their design density. The cell is drawn in sg13_lv_nmos, sg13_lv_pmos, rppd and rhigh, without kit macros, and ``cartis size`` writes its entry into the design file from the columns' densities.

The cell is sized for mismatch. MN1 and MN2 keep M1's fingers of 3 um x 0.13 um (9 and 36 fingers), because they set gm, and MN1 runs at M1's density so that the two share their gm/ID. Every replica has 9 fingers of its device's width and length, so that the L term of each replica's current, which every finger draws on its own once drawn, stays at 1%. The mirrors are 0.26 um long and run at 4 uA/um.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Use
   * - vdd, vss
     - supply of the block
   * - vg1
     - gate-line level, fed through the termination's feed resistor to every M1
   * - vb2_0 to vb2_2
     - M2 gate of tier-1 column k, through RB of cascaded_cell_k
   * - vb3_0 to vb3_2
     - M3 gate of tier-2 column k, through RB of cs_cell_k
   * - vcas
     - cascode gate supply, vdd through RCAS (2 kohm) and decoupled by MCAS

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Device
     - Role
   * - MN1, MN2, R_B
     - core; MN1 has 9 fingers of M1's width and length, MN2 36, R_B is 11 um wide
   * - MN3
     - twin of MN2 with half its fingers and its drain on vdd; its current through R_B rises with vdd and cancels the rise of M1's own current with its drain level from 1.08 to 1.32 V
   * - RS
     - shunt across MN1 carrying 14% of the reference. It holds the loop gain under one at leakage currents, so that the cell has a zero-current state, and its share falls with temperature, which offsets R_B's temperature coefficient
   * - MP1, MP2
     - PMOS mirror, 0.26 um long
   * - MA1 to MA4, RA
     - amplifier that holds d2 at vn, so that MP2 sees the drain level of MP1 and of every output mirror (10 uA)
   * - RD
     - rhigh tie from d2 to vn; it carries no current at balance and keeps the amplifier off in the zero-current state
   * - MPG1, MRG1 and MPBx_k, MRBx_k
     - output mirrors and diode replicas, one pair a port, each replica of 9 fingers at its device's density
   * - MS1, MS2, MS3
     - start-up path: MS1 pulls st high while vn is low, MS3 then pulls vp down until MS2 sees the reference run
   * - RCAS, MCAS
     - cascode gate feed and its MOS decoupler (4 x 20 um x 5 um)

Layout
------

Every matched device is drawn as single-finger cells, and the order of a row spreads each device's fingers evenly and mirrors them about the row's centre. MN1, MN2 and MN3 share one common-centroid row. MP1, MP2 and the seven output mirrors are interdigitated in two rows in one N-well, centred on the same axis. The seven replicas sit in one row of 9-finger groups with a dummy between groups. MA1 and MA2 are drawn ABBA and MA3 and MA4 AB. Every row ends in a dummy at each side, with gate, drain and source on its rail (vss for nmos, vdd for pmos), which LVS drops. The cell passes drc, lvs and pex in ``signoff run``.

Mismatch budget
---------------

Each output sets the current of one device of the columns: vg1 that of every M1, vb2_k that of M2 in cascaded_cell_k and vb3_k that of M3 in cs_cell_k. The sigma of that current is budgeted by hand from the kit's mismatch card (``python -m cartis.mismatch``). Each device carries sigma(VT) = A_VT / sqrt(W L), with A_VT = 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, a current-factor term A_beta / sqrt(W L) / (gm/ID) with A_beta = 0.5% um and 0.33% um, and an L term of 3% / sqrt(N) / (gm/ID) for N fingers at 0.13 um (halved at 0.26 um), all three as a VT shift. The card's sigma(L) of 2 nm is drawn for every instance whatever its area, and the extraction writes every finger as an instance. The sigma(W) of 4 nm a finger is under 0.2% of a 3 um finger and is left out, as are the resistors.

A device's share is its equivalent sigma times the sensitivity of the output current to its VT. The replica, the biased device and the output's own mirror act through their gm/ID. The devices of the loop move the reference, and their sensitivities come from the loop's linear equations at the operating point on the gm/ID tables: MN1's VGS equals MN2's plus R_B's drop, MN2 and MN3 share a VGS with the body effect of their source level, MP2 copies MP1 with the shunt's share of its current, and the amplifier's offset moves MP2 through its output conductance. ``test_loop_sensitivity_against_the_solved_loop`` holds each of these within 15% of the loop solved again with the device 1% wider.

The table gives each device's share of the sigma of each output current at tt, 27 C, 1.2 V, in percent, for the committed design (``python -m cartis.mismatch``).

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 11

   * - Device
     - vg1
     - vb2_0
     - vb2_1
     - vb2_2
     - vb3_0
     - vb3_1
     - vb3_2
   * - MN1 (27 um, 9 fingers)
     - 5.16
     - 5.16
     - 5.16
     - 5.16
     - 5.16
     - 5.16
     - 5.16
   * - MN2 (108 um, 36 fingers)
     - 3.97
     - 3.97
     - 3.97
     - 3.97
     - 3.97
     - 3.97
     - 3.97
   * - MN3 (54 um, 18 fingers)
     - 2.07
     - 2.07
     - 2.07
     - 2.07
     - 2.07
     - 2.07
     - 2.07
   * - MP2
     - 1.88
     - 1.88
     - 1.88
     - 1.88
     - 1.88
     - 1.88
     - 1.88
   * - MP1
     - 1.30
     - 1.30
     - 1.30
     - 1.29
     - 1.30
     - 1.30
     - 1.30
   * - MA1, MA2 offset
     - 0.34
     - 0.34
     - 0.34
     - 0.34
     - 0.34
     - 0.34
     - 0.34
   * - output mirror
     - 0.62
     - 0.47
     - 0.67
     - 0.36
     - 0.70
     - 0.70
     - 0.37
   * - replica (9 fingers)
     - 2.66
     - 2.29
     - 2.74
     - 2.00
     - 2.81
     - 2.83
     - 2.02
   * - biased device
     - 0.97
     - 1.72
     - 2.06
     - 1.50
     - 1.45
     - 1.77
     - 1.32
   * - total
     - 7.78
     - 7.78
     - 8.02
     - 7.64
     - 7.91
     - 7.98
     - 7.62

The cascode level vcas carries no current and follows vdd through RCAS, so mismatch does not move it.

The loop's devices give 7.2% of sigma common to every output, against a budget of about 3% (1% of supply current moved S21 by about 0.13 dB across the schematic samples). MN1 and MN2 hold most of it, because the loop turns their VT difference into current with an effective delta VGS of about 45 mV, well under the 97 mV between MN1's VGS at M1's density and at a quarter of it. The budget is a listed miss (``test_output_sigma_within_the_budget``). The table below gives the pair sizes tried, each sized and budgeted on the committed design (``doc/review/bias_mismatch/attempts.py``). More fingers in the pair cost current, which the sizing then takes from the columns, and a ratio of 8 halves MN1's share at no current but leaves the ratio of the plan.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 16 18 18

   * - MN1 fingers
     - K
     - MN3 fingers
     - cell current (mA)
     - sigma of vg1 (%)
     - worst output (%)
   * - 9 (sized)
     - 4
     - 18
     - 5.16
     - 7.78
     - 8.02
   * - 18
     - 4
     - 36
     - 6.34
     - 5.87
     - 6.18
   * - 27
     - 4
     - 54
     - 7.53
     - 5.08
     - 5.44
   * - 9
     - 8
     - 36
     - 5.19
     - 5.46
     - 5.80
   * - 9
     - 4
     - 9
     - 4.97
     - 7.21
     - 7.47

``test_hand_sigma_against_the_samples`` runs the testbench in 30 mismatch samples (``mos_tt_mismatch``, seeds 1 to 30) on the netlist that ``signoff`` extracted, with each biased device written finger by finger, and holds the hand sigma of every output within a factor of 1.5 of the sampled one either way. On the committed design seeds 1 to 30 give 5.06% for vg1, 5.16, 5.99 and 5.26% for vb2_0 to vb2_2 and 5.70, 6.14 and 5.14% for vb3_0 to vb3_2, so the hand budget reads 1.30 to 1.54 times the samples, past the factor of 1.5 for vg1 and vb2_0, a listed miss. Seeds 1 to 100 give 7.23 to 8.09% (``test_hand_sigma_against_100_samples``), 0.96 to 1.04 times the budget, so the 30 fixed seeds draw a low set on this extraction. On the drawing of the first sizing with this cell the same 30 seeds gave 6.6 to 8.2%. The same budget on the former cell (one-finger replicas, MN1 of one finger) gave 21 to 22% against 22 to 27% in 30 samples of its schematic written finger by finger.

Figures
-------

The figures below come from ``python -m cartis.bias sweep`` on the netlist that ``signoff`` extracted (``build/extracted/bias_cell.spice``, bench ``benches/bias.sp``), at the five process corners, -40, 27, 85 and 125 C, and 1.08, 1.2 and 1.32 V, run on the committed design, sized with the drawn lines' parasitics.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Figure
     - Value
   * - gm of M1 (192 um) on vg1, tt, 27 C, 1.2 V
     - 31.90 mS
   * - spread over corners and temperature, each supply
     - -1.5% (tt, 125 C, 1.08 V) to +1.0% (ff, -40 C, 1.08 V); the design's bound is 2.5%
   * - change from 1.08 to 1.32 V, tt, 27 C
     - +0.25% (31.82 to 31.90 mS) against the bound of 1% (``test_gm_over_the_supply_range``). With RL of 208 ohm in an earlier sizing it moved +1.2% and was a listed miss; the present RL of 174.7 ohm leaves M1's drain higher
   * - supply current of the cell
     - 5.03 mA at tt, 27 C, 1.2 V, 6.27 mA at most (ss, 125 C, 1.08 V), against 2.5 mA in the plan (``test_supply_current_within_the_plan``, a listed miss)
   * - gm against the hand value 2 (1 - sqrt((1 + s) / K)) / ((1 + s)(1 + t) R_B) times the width ratio
     - within 10% at tt, 27 C, where s is the shunt's share and t the twin's (test_gm_against_hand_calculation)

The start-up ramp takes vdd from 0 V to its value in 1 us and runs a transient of 2000 fixed steps of 10 ns. At every corner, temperature and supply the reference ends within 2% of its operating point. With the start-up path patched out (``tests/cases/faults/no_startup.patch``), the cell stays at zero current at all 60 points. While the reference runs, MS3's VGS stays 343 mV or more under its threshold at every corner and temperature at 1.08 and 1.32 V (least at ff, 125 C, 1.32 V), so the start-up path adds no current that the loop does not control. ``test_startup_device_off_while_the_reference_runs`` holds 100 mV at 1.08 V.

Every device but two keeps 100 mV or more of VDS over PSP's saturation voltage at 1.08 V at every corner and temperature, the least being MA1's 120 mV at ss, 125 C. MS2 is a switch that sits in triode while the reference runs, and MCAS is a capacitor with drain and source on vss. Both are listed.

The DA under mismatch
---------------------

The rf bench runs in 100 mismatch samples (signoff's fixed seeds) at tt, 27 C, 1.2 V and at ss, 85 C, 1.08 V on two netlists of the committed design. In ``build/mixed/matrix_da.spice`` the extracted columns and bias_cell replace their schematics and the lines are still schematic. In ``build/lines/matrix_da.spice`` every cell and line is extracted. The runs on the first are ``make mismatch MISMATCH_SAMPLES=100``. Those on the second are ``signoff sim signoff/matrix_da.toml rf --samples 100 --corner tt --at temp=27 --at vdd=1.2 -D matrix_da_netlist=build/lines/matrix_da.spice --out build/mismatch_lines/tt`` and the same with ``--corner ss --at temp=85 --at vdd=1.08`` into ``build/mismatch_lines/ss``. Each pair is summarised by ``python -m cartis.mixed summary --samples 100``.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure, 100 samples
     - schematic lines, tt
     - schematic lines, ss, 85 C, 1.08 V
     - extracted lines, tt
     - extracted lines, ss, 85 C, 1.08 V
   * - S21 at 4 GHz
     - 14.75 to 18.46 dB, sigma 0.79 dB
     - 14.04 to 17.03 dB, sigma 0.63 dB
     - 12.83 to 16.62 dB, sigma 0.81 dB
     - 12.11 to 15.13 dB, sigma 0.64 dB
   * - least S21, 1 to 8 GHz, least sample
     - 9.02 dB
     - 8.26 dB
     - 9.77 dB
     - 9.03 dB
   * - least S21, mean less 3 sigma
     - 8.27 dB
     - 7.70 dB
     - 8.96 dB
     - 8.41 dB
   * - least S21 without mismatch
     - 10.93 dB
     - 9.88 dB
     - 11.56 dB
     - 10.54 dB
   * - supply current
     - 19.27 to 25.77 mA
     - 21.06 to 27.34 mA
     - 19.27 to 25.77 mA
     - 21.06 to 27.34 mA

Every sample holds 7 dB of least S21 and the limits of S11, S22, noise figure, K and delta at both corners on both netlists. One sample at tt (sample 96) draws 25.77 mA on either netlist, over the 25 mA of typical supply current, which the sign-off judges without mismatch (21.93 mA). The sigma of S21 at 4 GHz misses its 0.5 dB target, because the loop's 7.2% of common sigma moves every column at once, and it is listed (``cartis:target:s21_sigma_tt``). The former cell, with one-finger replicas, gave 4.86 dB of sigma in 30 samples on the design of the second landing.

At ss, 85 C, 1.08 V one sample first gave 3.8 mA of supply current and S21 near -18 dB. Its .op had found a second DC solution of the bias loop at low current (vn 0.41 V, st 0.37 V with MS3 half on). A transient started from that solution, and a supply ramp from 0 V, both reach the running cell (vn 0.60 V, 24.3 mA) within 10 us, so the solution is unstable and the cell does not stay there. The rf bench therefore starts its .op from vn = 0.6 V with a .nodeset, and the start-up ramps of the bias bench hold the start-up itself.
