Bias cell
=========

bias_cell is a constant-gm reference that sets every gate level of the DA. Its core is a beta multiplier: MN1, diode-connected, and MN2, four times as wide with its source on R_B, carry equal currents from the PMOS pair MP1 and MP2. The loop settles where the gm of MN1 is about 2 (1 - 1/sqrt(K)) / R_B, with K = 4. R_B is rppd, the body of the gain-cell loads, so the gm that it sets scales inversely with the loads over resistor corners and gm x RL holds. Each output is a PMOS mirror of MP1 into a diode-connected replica with the finger width and length of the devices that it biases, fed at their design density. The cell is drawn in sg13_lv_nmos, sg13_lv_pmos, rppd and rhigh, without kit macros, and ``cartis size`` writes its entry into the design file from the columns' densities.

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
     - core; MN1 has one finger of M1's width and length, so that it shares M1's gm/ID
   * - MN3
     - twin of MN2 with its drain on vdd; its current through R_B rises with vdd and cancels the rise of M1's own current with its drain level from 1.08 to 1.32 V
   * - RS
     - shunt across MN1 carrying 14% of the reference. It holds the loop gain under one at leakage currents, so that the cell has a zero-current state, and its share falls with temperature, which offsets R_B's temperature coefficient
   * - MP1, MP2
     - PMOS mirror, 0.26 um long
   * - MA1 to MA4, RA
     - amplifier that holds d2 at vn, so that MP2 sees the drain level of MP1 and of every output mirror (10 uA)
   * - RD
     - rhigh tie from d2 to vn; it carries no current at balance and keeps the amplifier off in the zero-current state
   * - MPG1, MRG1 and MPBx_k, MRBx_k
     - output mirrors and diode replicas, one pair a port, each replica near 20 uA
   * - MS1, MS2, MS3
     - start-up path: MS1 pulls st high while vn is low, MS3 then pulls vp down until MS2 sees the reference run
   * - RCAS, MCAS
     - cascode gate feed and its MOS decoupler (4 x 20 um x 5 um)

Figures
-------

The figures below come from ``python -m cartis.bias sweep`` on the netlist that ``signoff`` extracted (``build/extracted/bias_cell.spice``, bench ``benches/bias.sp``), at the five process corners, -40, 27, 85 and 125 C, and 1.08, 1.2 and 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Figure
     - Value
   * - gm of the replica of M1 (201 um), tt, 27 C, 1.2 V
     - 40.27 mS
   * - spread over corners and temperature, each supply
     - -2.3% (ss, 125 C, 1.08 V) to +1.4% (ff, -40 C, 1.08 V); the design's bound is 2.5%
   * - change from 1.08 to 1.32 V, tt, 27 C
     - -0.4% (40.31 to 40.14 mS); the bound is 1%
   * - supply current of the cell
     - 681 uA at tt, 27 C, 1.2 V, 842 uA at most (limit 1 mA)
   * - gm against the hand value 2 (1 - sqrt((1 + s) / K)) / ((1 + s)(1 + t) R_B) times the width ratio
     - within 10% at tt, 27 C, where s is the shunt's share and t the twin's (test_gm_against_hand_calculation)

The start-up ramp takes vdd from 0 V to its value in 1 us and runs a transient of 2000 fixed steps of 10 ns. At every corner, temperature and supply the reference ends within 2% of its operating point. With the start-up path patched out (``tests/cases/faults/no_startup.patch``), the cell stays at zero current at 57 of the 60 points. At ff and 125 C, leakage alone lifts the loop out of its zero-current state within the ramp. This is a listed miss of the project's own test.

Every device but two keeps 100 mV or more of VDS over PSP's saturation voltage at 1.08 V at every corner and temperature. MS2 is a switch that sits in triode while the reference runs, and MCAS is a capacitor with drain and source on vss. Both are listed.
