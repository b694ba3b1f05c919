Design review
=============

The plan was reviewed before design by reading and hand calculation, then a second time with cases worked through the plan and the specification. The first landed circuit, and later the drawn core, were then read and run outside CI, and the findings of each review are in their own table, as are those of the review of the plan for the work after the specification. Each finding below is kept with the test or run that covers it now. Where that test or run does not exist yet, the table says so, and the item stands in ``signoff/pending``.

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
     - Cex (MIM, 0.27 pF) across gate and source brings Cgs+Cex to 0.54 pF. The sizing script chooses Cex, Lg and the intermediate resistance by the lowest noise factor of the lossy network. It settles on 50 ohm and no spiral (Lg = 0), both on their physical bounds (see V4).
     - Sizing-script tests against ngspice on a linear device (Re and Im of Zin, S11, S21, NF) and its S11 at the ss_hot and ff_cold device values. On the extracted core, the nf and s11 rows at ss_hot (2.67 dB and -12.6 dB).
   * - R2
     - Rb of 10 kohm on a gate node whose source-side parallel resistance is 2.7 to 4.6 kohm adds 0.6 to 1 dB.
     - major
     - Rb is 30.8 kohm of res_high_po, 143 times the gate node's Rp of 216 ohm in the script. The script prints Rb's term beside the Rp/Rb estimate.
     - ``make gate-noise`` on the schematic core: Rb ten times larger moves NF by 0.031 dB at tt and 0.036 dB at ff_hot with res low (``doc/runs/gate_noise.txt``).
   * - R3
     - A 25 ohm term with 200 fF needs Ls under any bond. Returned through the vss pair it gives S11 of -4 to -5 dB, and an ideal Ls to node 0 would hide it.
     - blocker
     - Ls is two coupled bonds of 0.71 mm from src to the package ground, apart from vss. The script refuses an Ls shorter than the shortest bond set.
     - The sparam bench with the bonded fixture. The refused short-Ls case in the sizing tests.
   * - R4
     - A tap matched to 50 ohm gives 20 to 25 dB, so it cannot set the gain, and the drain can swing only about 0.75 V at 1.62 V.
     - major
     - The tap stays matched, and the gain is set by Cex and by Rd (727 ohm) across the tank. The tap is held at vdd/2 behind the board DC block.
     - The s21 row at ss_cold (13.7 dB on the extracted core). ``make compression`` at ss_cold on the schematic core: the gain falls by 1 dB between -17.5 and -15 dBm available input (``doc/runs/compression_ss_cold.txt``), earlier than before the replica bias, because M0 now runs at 0.4 V of Vds. The iip3 row on the model fitted to the extracted core (-3.96 dBm at worst, ff_hot).
   * - R5
     - A3 fitted with a point at -15 dBm lies above P1dB, and a part of -12 dBm IIP3 reads -9.8 dBm.
     - major
     - Fit at -35 and -25 dBm and check at -30 dBm.
     - The model bench fits at -35 and -25 dBm and fails when the fit misses the transistors at -30 dBm by more than 0.3 of the third-order term there (0.03 to 0.13 over the corners). test_model.py fits a tanh-shaped part of -6 dBm IIP3 at the same levels and holds the fit to within 0.2 dB, and fits a part of -12 dBm IIP3 with its upper point at -15 dBm, where the IIP3 reads more than 1.5 dB high and the -30 dBm check fails.
   * - R6
     - A square-law rise scales with output power, and a detector sized for 40 mV at tt gives 10 to 18 mV at ss_hot.
     - major
     - The detector follower senses the drain, which swings two to three times the tap, in moderate inversion.
     - The detector row at every corner (88.7 mV at ss_hot on the extracted core) and detector_mismatch (107 mV worst of 16).
   * - R7
     - The locked configuration is of kind models, which has no DRC, LVS or extraction, so a layout fault could fail nothing.
     - blocker
     - A kind analog configuration for kagrel_core, with its limits locked before the core is drawn.
     - Covered. ``signoff/kagrel_core.toml`` runs DRC, LVS, extraction and the core_s21 row on the drawn core, and the layout_dropped_contact fault fails its lvs check. Every row of the models configuration runs on the extracted core.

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
     - The model fit takes the amplitude and phase of each single-tone run, solves the complex G3 and gives a3 from its magnitude, and checks the complex fit at -30 dBm.
     - The model bench at every corner, which prints G3's angle from G1: 165 to 174 degrees on the extracted core (``make characteristics``). test_model.py holds the complex fit to a G3 at 75, 100 and 165 degrees from G1, where a fit to amplitudes alone would err. ``make g3-phase`` on the schematic core records the gain's phase moving by -22 to -89 millidegrees from -35 to -25 dBm.
   * - S2
     - Bit order and the load edge of the serial word are open, so a tester sending MSB first can load 0101 for the detector word.
     - major
     - MSB first, shifted in at bit 0 on four rising test_clk edges with test_load low. A fifth edge with test_load high loads the held word and does not shift.
     - The logic_bench row: the controller's Icarus bench sends literal bit sequences for every mode, a bad key, a reset in mid-word and a load without a reset (0 failed checks). The testmode row loads each mode through the tester's edges at every corner (0 errors). The controller_resets_to_detector fault fails logic_bench.
   * - S3
     - The noise figure left out M0's gate resistance, which the specification does not exempt.
     - minor
     - M0 is 90 fingers of 3 um fed from both ends. Its gate poly and contacts (1.72 ohm) are a resistor in the package fixture ahead of the gate port, because LVS refuses an ideal resistor in the drawn core, and the sizing script carries the same term in the same place.
     - The nf rows, which include it. ``make gate-noise``: with the resistor shorted NF reads 0.28 dB lower at tt and 0.30 dB lower at ff_hot (``doc/runs/gate_noise.txt``), more than the 0.07 dB it cost inside the cell, because it now also carries Cex's current.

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
     - The esd_no_junction_area fault (listed miss) and the esd_no_junction_area_pad fault on the pad capacitance row. Since the core is drawn, the patch reaches only the schematic pad (test pin and esd bench), so the s11 row cannot see it at all.
   * - D2
     - The sizing script treated M1's gate as an AC ground. With its small bypass the tank reaches M0's drain, and the gate node carried about 10 ohm less reactance than the script's. S11 on transistors was -11.7 dB against a predicted -25 dB.
     - major
     - The script now stamps M0's and M1's Y-parameters from an operating point of the biased stack, with the bypass, the wire loads and the measured Rb.
     - The sizing tests against ngspice, and the s11 row (-16.0 dB at tt on the extracted core).
   * - D3
     - On the crossings run the test pin read 58 mV under vb in bias-monitor mode at ss_cold and 60 mV at ss with low passives and -40 C, where both halves of the 4 um and 8 um bias gate were barely on and the meter drew 0.8 uA.
     - minor
     - The bias gate is 32 um and 64 um in eight fingers.
     - The project row bias_monitor, now against M0's gate (at most 20 mV at every corner, 7.1 mV at ss_cold), and ``make crossings`` (7.1 mV at worst, ``doc/runs/crossings.txt``).
   * - D4
     - The first extraction of the core gave Rollett K of 0.01 to 0.69, because the extracted finger-by-finger devices and the wiring between the cascode's nets left M1's lightly bypassed gate nearly lossless near 5.3 GHz.
     - blocker
     - 400 ohm in series with the cascode bypass, carried by the sizing script together with the extracted wiring. The gain target is 14 dB.
     - The k and delta rows on the extracted core (K of 1.32 at worst) and ``make crossings`` (1.30 at worst).
   * - D5
     - The planted mirror fault, the reference's two dummies strapped in, halves M0's current, but the model's IIP3 stays between -3.29 and -1.20 dBm over the corners, against -3.65 to -1.45 dBm as designed (the fault's run in the ``signoff run`` of the bypass issue's last ``.ci/run``, and ``make characteristics`` of 2026-12-25), because the third-order term falls with the gain. The iip3 row cannot see it.
     - minor
     - It stays as a listed miss. A second mirror fault, a decade slip in the ratio (twenty reference fingers), takes M0 to 0.55 to 0.61 mA and the IIP3 to -11.7 to -13.0 dBm in the same run, and fails the iip3 row at every corner.
     - The mirror_dummies_strapped fault (listed miss) and the mirror_ratio_decade fault on the iip3 row, both with the layout rebuilt. The note "Model: mirror-ratio slips against the IIP3 limit" has the figures of both.

   * - D6
     - After the resize for the review of the drawn core, with the supply bonds coupled, the extracted core fell to Rollett K of 0.46 at ss_cold near 4.7 GHz with C2 at 0.45 pF. C2, the output bond and the coupled vss pair resonate there, next to the cascode gate's own resonance.
     - blocker
     - C2 is 0.25 pF and the sizing script re-solved the tank around it (the note "LNA: Rollett K with the coupled supply bonds").
     - The k and delta rows on the extracted core (K of 1.32 or more at every corner, 1.38 at ss_cold).
   * - D7
     - With the detector mended, the device-voltage row still reads 2.058 V at ff_cold and 2.045 V at ff_hot against 1.98 V. The test pin's ESD PMOS and mux devices see the 1.98 V supply plus the rails' common motion against the board ground (about 50 mV at 2.44 GHz), and the devices across the rails see 19 mV of ripple.
     - major
     - None taken. Three attempts on copies (7.2 pF more decoupling, C2 to vdd, a third bond on each supply rail) reached 2.051 V at best. Stiff enough rails would take more than 300 pF on chip and a supply return of about 13 pH (the note "Device voltages: supply ripple at the fast corners").
     - The soa row, unmet at the fast corners and listed in ``signoff/pending`` with its three attempts as ``out_of_reach``.
   * - D8
     - The power bench switched modes with ``alter`` on the select sources, so each later mode started from the previous mode's state. M0's gate settles through Rb in about 1.5 us, and at 200 ns the bias-monitor run still showed M0 higher than in normal mode.
     - minor
     - Each mode is a run of its own from its operating point (``alterparam`` and ``reset``).
     - The bias_monitor and bias_monitor_shift rows, which reproduce the review's W2 figures on the cells before the mend.

Findings of the review of the first landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - In detector mode, with the mux and the 5 pF test-pin load, a 10 dB tone step gave a corner of 10 to 25 MHz at the pin. The falling step was limited by the follower's tail current.
     - major
     - The tail is 30 times the reference (was 5), the follower and its coupling capacitor are a little smaller so that the drain's load is unchanged, and the bias resistors are split to keep the tail's headroom.
     - The project row detector_corner (at least 20 MHz at every corner) on the detector_corner bench, which steps the tone up and down in one run (34.8 MHz at ss_hot on the extracted core), and ``make crossings`` (41.9 MHz at worst).
   * - V2
     - S21 peaked near 2.30 GHz and the S11 dip sat at 2.40 GHz at tt and 2.30 GHz at ss_hot.
     - minor
     - The sizing script's network now holds the supply bonds, decoupling and snubber, the detector's load, the ESD junctions at their bias and the extracted wiring. On the extracted macro at tt the S11 dip is at 2.42 GHz. With the tap matched the tank's loaded Q is about 1.4, so S21 is nearly flat and falls by about 0.35 dB across the band from its peak near 2.36 GHz.
     - The s21 and s11 rows (12.9 dB at worst at ss_hot, and -12.5 dB at worst at ss_cold).
   * - V3
     - kagrel_detector had a port rf_out that nothing inside it used.
     - minor
     - The port is gone.
     - Reading. The detector is not drawn, so no LVS holds it.
   * - V4
     - The sizing script's answer lay on the edges of its own search range (0.6 pF, 40 ohm, Lg of 0).
     - major
     - Cex runs from 0 to 1.82 pF, Lg from 0 to 5 nH and the intermediate resistance from 4.5 to 50 ohm, each bound with its physical reason in params.txt. The script prints bound_cex, bound_lg and bound_intermediate_resistance and warns on stderr. The real design lands on Lg = 0 and 50 ohm, which are physical bounds.
     - The sizing tests test_optimum_inside_window and test_optimum_on_bounds_reported, on hand-made inputs.
   * - V5
     - Cex sat ahead of M0's gate resistance in the cell and behind it in the script, and the ngspice check copied the script.
     - minor
     - The gate resistance is in the fixture, and the script and its ngspice check both follow the fixture and the cell: trace, gate resistance, then the gate node with Rb, Cex and M0.
     - The ngspice check, built from the fixture itself around a linear copy of the core.
   * - V6
     - The sizing decks used the kit's ss and ff sections with typical passives, named the PDK by an absolute path, and typed M0 and M1 again.
     - minor
     - The operating point is a bench of the models configuration, so every corner is the lock's and signoff supplies the models, and M0 and M1 are copied out of kagrel_lna by the Makefile.
     - ``make sizing``, and test_corners_are_the_locks and test_op_deck_leaves_models_to_signoff.
   * - V7
     - The sparam bench printed Rollett K without abs(Delta), which was 0.99 at 0.1 GHz.
     - minor
     - The bench prints delta_max.
     - The project row delta (at most 1, 0.991 at worst on the extracted core).
   * - V8
     - Comments that the project's own numbers contradicted.
     - minor
     - fT is now given as gm/(2 pi Cgg) of about 27 GHz, the cascode bypass as -j220 ohm in band, the merged diffusion as drawn, the detector's follower as the grounded-bulk follower it still is, with its corner against the pin's load, and the gate resistance as 1.72 ohm in the fixture. The bias cell's wire load, named for vb but placed on iref, went with the drawing, and kagrel_bias lost its unused vdd port.
     - Reading.
   * - V9
     - ``make benches`` piped each bench through head, so a failing bench left make green.
     - minor
     - Each bench writes its whole output to build/benches and make stops on its status. The recorded sweeps write a failed corner into their record and fail.
     - ``make benches`` on a copy whose sparam deck reads a missing vector stopped at that bench with status 2 (run by hand, not in CI).
   * - V10
     - doc/runs/g3_phase.txt rounded the phase to 0.01 degree, against a change of 0.03 to 0.05 degree.
     - minor
     - The bench prints the phase change between the levels in millidegrees, because ngspice's echo keeps six digits.
     - ``doc/runs/g3_phase.txt`` (-21.7 to -88.5 millidegrees).
   * - V11
     - The documents gave a rule of neighbouring bonds, which orders that fail the Rollett K or S11 row keep: the gate bond couples to bonds several pads away.
     - major
     - The datasheet and README prescribe one order.
     - Reading.

Findings of the review of the drawn core
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At -10 dBm the drain's swing reached the detector follower's gate, which was held at vss while the detector was off, so XMDET's Vgd reached 2.95 V at ff_cold and 2.67 V at tt.
     - major
     - The follower's gate stays at its bias in both modes, and the detector is switched off at the tail's gate, with two tail fingers kept on so that det_out has a defined level (the note "Detector: device voltages at -10 dBm").
     - The soa bench and its row over every MOS of the macro, normal and detector mode, every corner. XMDET reaches 1.52 V at most. The row holds at tt, ss_hot and ss_cold (1.86, 1.67, 1.68 V) and misses at the fast corners, where the supply ripple sets it (D7).
   * - W2
     - The bias-monitor row compared the pin with vb behind XRMON. Against M0's gate the pin read 23.5 mV low at ss_cold, and reading the bias moved M0 by 0.7%.
     - major
     - The row is referred to M0's gate. XRMON is about 3 kohm, the bias gate's PMOS sits in a well tied to vb, and a 1 Mohm dummy takes the meter's current from vb in every mode but the bias monitor (the note "Bias monitor: reading M0's gate bias").
     - The bias_monitor row (7.1 mV at worst, ss_cold) and the bias_monitor_shift row (at most 0.5%, 0.13% at worst, ff_cold), every corner on the extracted core.
   * - W3
     - iref is bonded but has no ESD device, so a zap against vss puts about 12 V on the reference's gate.
     - major
     - iref has the RF pins' ESD pad (XESDIREF), drawn into the core and joined to the pin side of XRCAS. Without it the positive iref zap to vss lifted the pin to 1.4 kV, because the reference's only junctions sit behind XRC (``doc/runs/hbm_before_rc_clamp.txt``).
     - The hbm_iref bench and its rows at every corner: M0's gate 2.7 V at most, and the reference's oxide 88 V at most, which the pad's own well resistance sets (the note "Series resistance of the ESD diodes").
   * - W4
     - M1's gate sat on vdd, so M0's Vds followed the supply while the reference sat at Vds = Vgs. M0 drew 4.26 to 5.14 mA from 1.62 to 1.98 V at tt, and 3.92 to 5.52 mA over the corners.
     - minor
     - A low-voltage cascode mirror: the iref pin biases M1's gate, XRC drops 0.4 V to the reference's gate, and a replica of M1 (XMREFCAS) gives the reference M0's Vds (the note "Bias: replica of the cascode"). It costs NF: M0's Vds is 0.40 V against 0.89 V.
     - ``make supply-sweep`` (``doc/runs/supply_sweep.txt``): M0 moves by 1.39% from 1.62 to 1.98 V at tt. The sparam bench's m0_id_ma on the extracted core, 4.53 to 4.70 mA over the corners against 4.60 mA at tt. ``make mismatch`` (``doc/runs/mismatch_tt.txt``): 4.38 to 5.22 mA over 16 samples at tt, against 4.26 to 5.25 mA before, still set by the 0.9 um2 reference.
   * - W5
     - The source bonds and the supply pairs had no mutual inductance. With k of 0.3 to 0.45 between the source bonds, S21 at ss_hot fell from 12.70 to 11.46 dB.
     - minor
     - Each pair is coupled from a 75 um pad pitch by the mutual inductance of equal parallel filaments, in the fixture and in the sizing script, which sizes the source bond length with the coupling (k of 0.41 for the source pair, 0.47 for the supply pairs) (the note "Package: coupling of the bond pairs").
     - The sizing test of the coupled bond inductance, the ngspice check of the script with the fixture's K lines, test_bond_coupling_matches_printed, and the s21 and s11 rows on the extracted core (12.90 dB and -12.5 dB at worst).
   * - W6
     - The sizing script stamped the extracted wiring after the held drain's early return, so the input search and the tank's starting capacitance left it out.
     - minor
     - The wiring is stamped first, and the new values went through the cell, the fixture and the layout (the note "Sizing: the wiring in the held network").
     - The sizing case ``sizing_held_wiring``, whose answer changes when the wiring is left out, and the typed-values tests.
   * - W7
     - kagrel_lna's comments gave Rd as 795 ohm at 15 dB and Cex as 0.27 pF bringing Cgs+Cex to 0.53 pF.
     - minor
     - The comments give the script's present values (727 ohm at 14 dB, Cgs+Cex of 0.54 pF, C2 of 0.25 pF).
     - Reading.
   * - W8
     - benches/core.sp repeated the in-band and stability block of benches/sparam.sp.
     - minor
     - Both include one piece, ``benches/kagrel_sparam_rows.inc``.
     - Reading, and the core_s21 and sparam rows, which read the piece.

Review of the plan after the specification
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - P1
     - A bypass that diverts iref leaves M0's gate to recharge through Rb into 17.7 pF (0.55 us), so S21 takes about 1.8 us to come within 1 dB.
     - blocker
     - The gate stays biased in bypass, and the cascode cuts the current.
     - In bypass M0's gate keeps its bias (the bypass_gate row: 0.003 mV from its normal-mode value at worst) and M1 cuts the current. The bypass_settle row, with the pin driven through 100 ohm with 2 ns edges and held 1.2 us, gives a gain error of 0.032 dB at worst 500 ns after either edge, and the first burst 100 ns after the falling edge is already within 1 dB at every corner (``make characteristics`` of 2026-12-25).
   * - P2
     - An RC clamp of 100 to 300 ns lets go during the HBM decay, and M0's gate is driven back toward 12 V.
     - blocker
     - A time constant of 1 to 1.5 us, 1 us zap windows, a 20 us supply ramp for the start-up row and the ramp current on a row of its own.
     - The RC-triggered clamp's timer is 1.17 us at tt and 0.89 to 1.50 us over the corners. The hbm benches run 1 us windows and save vdd and the trigger's nets. Over the vdd zaps the clamp holds vdd to 2.46 V at worst (the hbm_supply_vdd row; 2.44 V with the bypass in, in ``make characteristics`` of 2026-12-25), and the planted fault rc_timer_on_vdd, which leaves the clamp off, lifts it to 26.3 to 45.9 V over the corners and fails that row. The powerup bench's startup row (0.038 uA at worst) and powerup_ramp row (0.027 mA at worst).
   * - P3
     - The zap list left out iref, which has no ESD, and the rf_in to rf_out pair.
     - blocker
     - An ESD pad on iref, 24 zaps, and the datasheet names the chip's pad cells for the serial test inputs.
     - The five hbm benches run 20 zaps at every corner, iref and rf_in against rf_out among them (see W3 and P10). The datasheet's pin table names the chip's digital pad cells as the protection of test_clk, test_data, test_load and test_rst_n.
   * - P4
     - With the gate pulled low in bypass, a 0 dBm input makes the rf_in diode to vss rectify, and the compression row fails at ff_hot.
     - blocker
     - The same fix as P1, which leaves both diodes about 1.4 V from the swing.
     - The bypass_compression row at 0 dBm gives -0.08 to -0.21 dB (a slight expansion) at every corner, ff_hot among them. The bypass_soa row is 1.90 V at tt and 1.71 V at the slow corners, and unmet at ff_cold and ff_hot (2.09 and 2.10 V): there the cut-off M1, its drain held at the 1.98 V supply, sets it, and the devices across the rails reach 2.05 V in the same run, as in normal mode (``signoff/pending``).
   * - P5
     - A bypass a3 fitted at -35 and -25 dBm lies below the fit's own error.
     - major
     - The bypass fit takes -15 and -5 dBm and checks at -10 dBm.
     - The model bench fits a1_bypass and a3_bypass at -15 and -5 dBm and checks them at -10 dBm (the model_bypass_check row: 0.14 to 0.21, and 0.32 at ff_cold, unmet). The model_bypass_iip3 row gives 10.07 to 12.33 dBm and 8.50 dBm at ff_cold, unmet, and the model_bypass_gain row 0.019 dB at worst. ``make model-reltol`` gives a fitted bypass IIP3 of 10.459 dBm at reltol 1e-3 and 10.448 dBm at 1e-4 at tt (``doc/runs/model_bypass_reltol.txt``).

Second review of the plan after the specification
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - P6
     - The board shows about 50 + j69 ohm at the pad, and in bypass M0's real term is gone, so a low-loss switch into rf_out leaves S11 near -3 dB.
     - blocker
     - A resistive bypass path of about 100 to 150 ohm, with the tank taken off rf_out.
     - The path is a tee of two 30 um switches and two high-resistance poly resistors, about 190 ohm in series with the tap, because the board match wants about 4 mS at the pad in bypass (the note "Bypass: gain and match against the plan's budget"); the drain hold takes the tank off rf_out. The bypass_s11 row gives -7.59 to -10.60 dB and the bypass_s21_min row -7.98 to -11.47 dB; both miss at the slow corners (S11 at ss_cold, S21 at ss_hot and ss_cold), and ``make bypass-match-attempts`` records four edits of the path that trade one against the other (the note "Bypass: gain and match against the plan's budget").
   * - P7
     - With M0's gate biased and no current, M1 sees vdd plus the drain's swing, 2.19 V at tt at 0 dBm.
     - blocker
     - Hold the drain at vdd in bypass.
     - The drain is held at AC ground by 60 um of NMOS behind 3.6 pF (the note "Bypass: the drain hold"). The soa bench in bypass (bypass_soa row) gives 1.90 V at tt, against the 2.19 V of the plan's case; at the fast corners it is unmet, as in P4.
   * - P8
     - With M1's feed left on in bypass, the iref pin would need 152 uA from a 100 uA source and M0's gate sags by 80 mV 500 ns after bypass ends.
     - major
     - Open the feed between the pin and XRCAS in bypass, with a gate-bias row and a fault aimed at the settle row.
     - XMFEED opens M1's feed between the iref pin and XRCAS in bypass and XMCASOFF pulls M1's gate low. The bypass_gate row (0.003 mV at worst) and the bypass_settle row (0.032 dB at worst). The planted fault feed_left_on_in_bypass keeps XMFEED on in bypass; in the ``signoff run`` of the bypass issue's last ``.ci/run`` it fails the bypass_settle row at every corner, 1.12 to 1.46 dB against 1 dB, with M0's gate 38 to 45 mV low 500 ns after bypass ends (the plan's case put it at 80 mV).
   * - P9
     - The plan took the kit's junctions as having no series resistance, so the gate rows could pass on diodes far too small.
     - major
     - The kit's models do carry a series resistance, a fixed body network of 50 ohm elements in every instance and the drain resistance, so the pad's PMOS reaches 45.6 V at 1.3 A as one instance and 13.4 V as six. The hbm decks replace the body network of every ESD device with the well or substrate resistance worked from the drawing with the kit's sheet figures, 46.7 ohm for each pad's PMOS and 83.8 ohm for its NMOS (the note "Series resistance of the ESD diodes").
     - ``make esd-diode`` (``doc/runs/esd_diode.txt``), test_hbm.py on the resistances and current groups, and the hbm benches, which print each pad's voltage at peak current (60 V up and 84 to 90 V down at the RF pins). With no cited oxide breakdown the gate rows are printed as measured and the limit stands open in ``signoff/pending``.
   * - P10
     - The src bonds and the vss bonds end on the same package ground, so zaps of src test the bonds alone.
     - minor
     - src leaves the zap list, which has 20 zaps.
     - The hbm benches, whose zap table says so, and the fixture ``benches/kagrel_hbm.inc``.

Review of the review repairs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - ``.ci/run`` took 25 min 30 s on 8 cores, set by the soa bench's two 120 ns runs and the 16 detector mismatch samples.
     - major
     - The longest decks were shortened before the zaps went in (``doc/runs/deck_shortening.txt``), and each issue's last CI run rewrites the time record.
     - ``doc/runs/ci_time.txt``, written by ``make ci-time`` from the last ``.ci/run`` on a clean clone, of the commit that prescribes the bond order: ``make test`` took 3018 s (50.3 min) on 8 cores and the whole ``.ci/run`` 3022 s, with 284 min of user CPU by bash's time, spec 1906 s and faults 1001 s. That is above the 25-minute aim with no deck changed since the run before it, of the same decks, which took 1341 s with 129 min of user CPU (spec 831 s, faults 411 s): every bench ran 2.3 to 2.7 times longer, so the host itself was slower in this run, as in an earlier run of the same decks that took 2086 s with 217 min of user CPU. An earlier run, with the model's two modes in one bench and the testmode bench at a 0.5 ns step, took 2117 s on a machine shared with two other ngspice runs, with faults at 779 s, because each fault runs its corners one at a time; the model bench now runs one mode a bench (model and model_bypass), and ``doc/runs/deck_shortening.txt`` has the testmode cut. Before the bypass, the HBM check's last run took 1386 s (spec 830 s, faults 463 s).
   * - Q2
     - D5 and ``signoff/pending`` gave different IIP3 figures for the strapped-dummy fault.
     - minor
     - D5 now gives the figures of ``signoff/pending``, from the same run.
     - Reading.
   * - Q3
     - The cascode's damped gate is 8.4% and 8.1% of the added noise at tt.
     - minor
     - None now. It is the largest lever on the noise figure after M0 and the match.
     - The noise row.
   * - Q4
     - ``make`` took 18.5 minutes on a fresh clone, 10 of them in the detector's mismatch samples.
     - minor
     - ``make`` runs the tt benches in one parallel ``signoff sim`` call without the samples, which ``make test`` runs.
     - The Makefile's ``benches`` target. ``make`` on a fresh clone with JOBS=3 took 86 s when the change was made (the longest tt bench, detector_corner, 49 s). That run is not kept in ``doc/runs``.

