Design review
=============

The plan was reviewed before design by reading and hand calculation, then a second time with cases worked through the plan and the specification. Each finding below is kept with the test or run that covers it now. Where that test or run does not exist yet, the table says so, and the item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M0 at 200 um has only 160 to 250 fF of Cgs, so the pad capacitance pulls the pad-side resistance to about 9 ohm. The input network then costs 1.3 to 2.8 dB and NF reaches 4.4 to 5.4 dB at ss_hot.
     - blocker
     - Cex (MIM, 0.34 pF) across gate and source brings Cgs+Cex to 0.6 pF. The sizing script chooses Cex, Lg and the intermediate resistance by the lowest noise factor of the lossy network. It settled on 40 ohm and no spiral (Lg = 0).
     - Sizing-script tests against ngspice on a linear device (Re and Im of Zin, S11, S21, NF) and its S11 at the ss_hot and ff_cold device values. On transistors, the nf and s11 rows at ss_hot (2.15 dB and -14.8 dB).
   * - R2
     - Rb of 10 kohm on a gate node whose source-side parallel resistance is 2.7 to 4.6 kohm adds 0.6 to 1 dB.
     - major
     - Rb is 30.8 kohm of res_high_po, 154 times the gate node's Rp of 200 ohm in the script. The script prints Rb's term as Rp/Rb.
     - ``make gate-noise``: Rb ten times larger moves NF by 0.028 dB at tt and 0.034 dB at ff_hot with res low (``doc/runs/gate_noise.txt``).
   * - R3
     - A 25 ohm term with 200 fF needs Ls under any bond. Returned through the vss pair it gives S11 of -4 to -5 dB, and an ideal Ls to node 0 would hide it.
     - blocker
     - Ls is two bonds of 0.86 mm from src to the package ground, apart from vss. The script refuses an Ls shorter than the shortest bond set.
     - The sparam bench with the bonded fixture. The refused short-Ls case in the sizing tests.
   * - R4
     - A tap matched to 50 ohm gives 20 to 25 dB, so it cannot set the gain, and the drain can swing only about 0.75 V at 1.62 V.
     - major
     - The tap stays matched, and the gain is set by Cex and by Rd (630 ohm) across the tank. The tap is held at vdd/2 behind the board DC block.
     - The s21 row at ss_cold (14.1 dB). ``make compression`` at ss_cold: the gain falls by 1 dB at about -7.5 dBm available input (``doc/runs/compression_ss_cold.txt``). The iip3 row comes with the model.
   * - R5
     - A3 fitted with a point at -15 dBm lies above P1dB, and a part of -12 dBm IIP3 reads -9.8 dBm.
     - major
     - Fit at -35 and -25 dBm and check at -30 dBm.
     - Not built yet. The model, its fit bench and the fit's test on a tanh-shaped part of known IIP3 come with the model.
   * - R6
     - A square-law rise scales with output power, and a detector sized for 40 mV at tt gives 10 to 18 mV at ss_hot.
     - major
     - The detector follower senses the drain, which swings two to three times the tap, in moderate inversion.
     - The detector row at every corner (114 mV at ss_hot) and detector_mismatch (140 mV worst of 16).
   * - R7
     - The locked configuration is of kind models, which has no DRC, LVS or extraction, so a layout fault could fail nothing.
     - blocker
     - A kind analog configuration for kagrel_core, with its limits locked before the core is drawn.
     - Not built yet. It comes with the layout, and stands in ``signoff/pending``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Real a1 and a3 fitted to output amplitudes see only the part of the third-order gain in phase with the fundamental. A G3 at 75 degrees from G1 reads 6 dB too well.
     - major
     - The model fit must take the amplitude and phase of each single-tone run, solve the complex G3 and give a3 from its magnitude, and check the complex fit at -30 dBm. The rule is in the iip3 row's pending reason.
     - ``make g3-phase`` at tt, ss_cold and ff_hot: G3 lies 160 to 167 degrees from G1, so an in-phase fit would err by under 0.3 dB on this design (worked from ``doc/runs/g3_phase.txt``). The model itself is not built yet.
   * - S2
     - Bit order and the load edge of the serial word are open, so a tester sending MSB first can load 0101 for the detector word.
     - major
     - MSB first, shifted in at bit 0 on four rising test_clk edges with test_load low. A fifth edge with test_load high loads the held word and does not shift.
     - Not built yet. The rule is in the logic_bench row's pending reason, and the controller's bench must use literal bit sequences for every mode.
   * - S3
     - The noise figure left out M0's gate resistance, which the specification does not exempt.
     - minor
     - M0 is 90 fingers of 3 um contacted at both ends. Its gate poly and contacts (1.72 ohm) are a resistor in kagrel_lna, and the sizing script carries the same term.
     - The nf rows, which now include it. ``make gate-noise``: with the resistor shorted NF reads 0.073 dB lower at tt and 0.096 dB lower at ff_hot (``doc/runs/gate_noise.txt``).

Findings from the design work
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The planted fault that drops the junction areas of the ESD pad devices was expected to take S11 to about -3 dB. With Cex the input Q is low. In the faults check of ``signoff run`` the patched copy still gives S11 of -13.8 dB at worst (ff_hot), so the s11 row cannot see it.
     - minor
     - The fault stays aimed at s11 as a listed miss. A project row holds the ESD pad capacitance at 0.8 V to at least 90 fF (104 to 138 fF over the corners), which the same patch takes to 29 fF at tt.
     - The esd_no_junction_area fault (listed miss) and the esd_no_junction_area_pad fault on the pad capacitance row.
   * - D2
     - The sizing script treated M1's gate as an AC ground. With its small bypass the tank reaches M0's drain, and the gate node carried about 10 ohm less reactance than the script's. S11 on transistors was -11.7 dB against a predicted -25 dB.
     - major
     - The script now stamps M0's and M1's Y-parameters from an operating point of the biased stack, with the bypass, the wire loads and the measured Rb.
     - The sizing tests against ngspice, and the s11 row (-17.9 dB at tt).
