# Kagrel 2.44 GHz low-noise amplifier

Kagrel is the receive-side low-noise amplifier of our BLE and 802.15.4 transceiver, a hard macro on SKY130. It covers the 2.40 to 2.48 GHz ISM band with 12.9 dB of gain or more and a noise figure of 2.67 dB or less at every corner, with the pad, ESD and bondwires in place, from a 1.62 to 1.98 V supply.

The input stage is an inductively degenerated cascode designed together with its pad. The real input term gm·Ls/(Cgs+Cex) sits at 50 ohm, and the pad and ESD capacitance, the gate bondwire and a board L-match cancel the rest of the reactance. A MIM capacitor across M0's gate and source (Cex) lowers the gate Q, so the series inductance can sit off-chip at Q 30 and no gate spiral is needed. The drain tank has a capacitive tap that matches the output to 50 ohm. M0 is biased by a resistor-isolated low-voltage cascode mirror from a 100 uA bench current. A replica of M1 gives the reference M0's drain voltage, so M0's current holds within 1.4% over the supply range (`make supply-sweep`, `doc/runs/supply_sweep.txt`).

Our tester has no receive-side RF probes, so the macro carries a test mode that is read at DC. A squaring detector at the drain and a transmission-gate mux put either the detector's output or the bias node on one analog test pin. A small serial controller selects the mode and resets to normal operation. The RF path works in every mode.

## Block diagram

```
 board                package                  macro
 port1 --Cdc--+--Lm--+--gate bond--pad--+-- rf_in [ESD pad]
              Cm                         | on-chip trace, no gate spiral
             gnd                         +-- gate --[M0]--[M1]-- drain --+-- Ld -- vdd
                      iref --[bias]--Rb--+     Cex    |                   C1
                               | vb             src   |                   +-- rf_out [ESD pad] --bond--Cdc-- port2
                               |        2 source bonds to package ground  C2   (tap held at vdd/2)
                               |                                          vss
                               +------> [test mux] <--- det_out --- [detector] <-- drain
                                          |    ^ sel_bias, sel_det            ^ det_en
                                          |    |                              |
        tester --pad-- test_pin [ESD pad]-+   [controller] -------------------+
                                                ^
        tester --> test_clk, test_data, test_load, test_rst_n
```

## Pins

| Pin | Type | Function |
|---|---|---|
| rf_in | RF input | Amplifier input at the pad, with ESD diodes. It needs the board match and gate bond of the external parts table. |
| gate | internal | M0's gate, joined to rf_in by the on-chip trace |
| src | RF | M0's source, bonded to the package ground by two bonds of its own, apart from vss |
| drain | RF | Cascode drain, fed from vdd through the drain spiral Ld |
| rf_out | RF output | Tap output, matched to 50 ohm and held at vdd/2. It needs a DC block. |
| iref | bias input | Bias current of 100 uA, sourced into the pin from the supply. The pin also biases M1's gate and sits about 0.4 V below vdd (0.30 V at ss_cold and 1.62 V), which the source must allow. |
| test_pin | analog output | Test-mode readout at DC, pulled to vss in normal mode |
| test_clk | digital input | Serial clock of the controller, rising-edge active |
| test_data | digital input | Serial data, MSB first |
| test_load | digital input | Loads the held word into the mode register at a rising test_clk |
| test_rst_n | digital input | Asynchronous reset to normal mode, active low |
| vdd | supply | 1.62 to 1.98 V, two bonds |
| vss | ground | Two bonds to the package ground |

The controller's outputs (sel_bias, sel_det and det_en) stay inside the macro. Each is driven by a sky130_fd_sc_hd__buf_2 on vdd.

## Operating conditions

| Parameter | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| Supply (vdd) | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Frequency | 2.40 | 2.44 | 2.48 | GHz |
| Bias current into iref | | 100 | | uA |
| Source and load impedance | | 50 | | ohm |
| test_clk period | 20 | | | ns |
| Load on test_pin (tester) | | 5 pF in parallel with 1 Mohm | | |
| Input power, normal mode | | | -10 | dBm |

The logic inputs swing from vss to vdd. The benches drive them through 50 ohm and 5 pF with 1 ns edges, and the tester changes test_data, test_load and test_rst_n on the falling edge of test_clk.

## External parts

The match was solved once by the sizing script at the typical corner, and the same values are used at every corner. Bondwires have a Q of 30 and the drain spiral a Q of 8 at 2.44 GHz. The two bonds of each pair run side by side at the 75 um pad pitch, and their coupling is the mutual inductance of two equal parallel straight filaments (F. W. Grover, "Inductance Calculations: Working Formulas and Tables", the section on parallel filaments of equal length). Bonds of different nets are not coupled in the fixture.

| Part | Value | Placement |
|---|---|---|
| Input DC block | 15 pF | board, in series at port 1 |
| Cm | 2.065 pF | board, shunt to ground |
| Lm | 4.248 nH, Q 30 | board, in series towards the package |
| Gate bond | 1.0 nH | package to rf_in |
| Source bonds | two of 0.714 mm (0.714 nH each), k of 0.41 between them | src to package ground |
| Ld | 4.204 nH, Q 8 | on-chip spiral from vdd to drain, lumped outside the drawn core |
| Output bond | 1.0 nH | rf_out to package |
| Output DC block | 15 pF | board, in series at port 2 |
| Supply bonds | two of 1 nH on each rail, k of 0.47 between the two | |
| Supply decoupling | 100 pF | board |

## Electrical characteristics

Every figure below comes from `make characteristics` of 2026-12-24, which runs `signoff sim signoff/kagrel.toml` on every row's bench at the five corners without mismatch and records the values in `doc/runs/characteristics.csv`. Typical is the tt corner, and least and greatest are over the five corners.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.98 V | 85 C | low |

The source column says where each figure comes from. Extracted core means the drawn core (kagrel_lna, kagrel_bias, the ESD pads at rf_in, rf_out and iref and the two supply clamps) from its layout extraction, with capacitance only and with the coils, bonds and board parts put back. The detector, test mux, test-pin pad and select buffers are schematics in those runs, with estimated wire loads. Model means the Verilog-A model with its coefficients fitted at that corner.

| Parameter | Conditions | Least | Typical | Greatest | Limit | Source |
|---|---|---|---|---|---|---|
| S21 | lowest across 2.40 to 2.48 GHz | 12.91 | 13.74 | 14.40 | at least 10 dB | extracted core |
| Noise figure | 2.44 GHz, 50 ohm source at 290 K | 1.67 | 2.18 | 2.67 | at most 4.5 dB | extracted core |
| S11 | highest across 2.40 to 2.48 GHz | -15.93 | -15.93 | -12.46 | at most -8 dB | extracted core |
| Rollett K | lowest from 0.1 to 10 GHz | 1.26 | 1.34 | 1.38 | above 1 | extracted core |
| abs(Delta) | highest from 0.1 to 10 GHz | 0.988 | 0.989 | 0.991 | at most 1 | extracted core |
| IIP3 | two tones at 2.439 and 2.441 GHz | -3.89 | -3.14 | -2.07 | at least -10 dBm | model |
| Model gain against transistors | magnitude of the difference at 2.44 GHz | 0.005 | 0.005 | 0.011 | at most 1 dB | model and extracted core |
| Transient gain of the whole macro | -30 dBm at 2.44 GHz, after the controller's reset | 13.17 | 13.94 | 14.49 | at least 10 dB | extracted core |
| Supply power | detector mode, the highest of the three | | 9.00 | | at most 15 mW at tt | extracted core |
| Detector rise | test pin, tone from -30 to -20 dBm | 88.7 | 109.9 | 138.7 | at least 20 mV | extracted core |
| Detector filter corner | at the test pin with 5 pF, lower of rising and falling steps | 34.9 | 42.9 | 65.1 | at least 20 MHz | extracted core |
| Bias monitor error | test pin against M0's DC gate voltage, 1 Mohm meter | 2.12 | 2.54 | 7.13 | at most 20 mV | extracted core |
| M0's current change when the bias is read | against normal mode, 1 Mohm meter | 0.005 | 0.005 | 0.13 | at most 0.5% | extracted core |
| Highest device voltage | Vgs, Vgd or Vds of any MOS, -10 dBm tone, normal and detector mode | 1.67 | 1.86 | 2.058 | at most 1.98 V, unmet at ff_cold and ff_hot | extracted core |
| Test-mode errors | each mode loaded by the controller, read at the test pin | 0 | 0 | 0 | none | extracted core, controller RTL |
| ESD pad capacitance | at 0.8 V | 104 | 121 | 138 | at least 90 fF | schematic pad |
| Grounded-gate clamp capacitance | at 2.44 GHz | 223 | 264 | 304 | none | schematic clamp |
| Grounded-gate clamp leakage | at vdd | 0.002 | 0.023 | 1.10 | none (nA) | schematic clamp |
| RC-triggered clamp leakage | at 1.98 V, timer settled | 0.00001 | 0.0009 | 0.039 | at most 5 uA | schematic clamp |
| Supply clamp current after power-up | 5 us after a 20 us ramp to the corner's supply | 0.0004 | 0.0004 | 0.038 | at most 10 uA | extracted core |
| Supply current during the ramp above the settled current | 20 us ramp | 0.024 | 0.025 | 0.027 | at most 2 mA | extracted core |
| vdd to vss over the 2 kV vdd zaps | unpowered, both polarities | 2.27 | 2.36 | 2.46 | at most 9.36 V | extracted core |

Supply power is bounded at the typical corner only. At tt it is 8.57 mW in normal mode, 8.56 mW in bias-monitor mode and 9.00 mW in detector mode, with 4.76 mA from vdd in normal mode. M0 draws 4.60 mA at tt and 4.53 to 4.70 mA over the corners. The stretch goals (S11 of at most -12 dB and a noise figure of at most 3.5 dB at every corner) are met.

The highest device voltage misses its 1.98 V row at ff_cold (2.058 V) and ff_hot (2.045 V), where the supply itself is 1.98 V. The test pin's ESD PMOS sets it, because at -10 dBm both rails move by about 50 mV against the board ground while the tester's 5 pF holds the pin, and the devices across the rails see about 19 mV of ripple (ff_cold waveforms of `signoff sim signoff/kagrel.toml soa --corner ff_cold --samples 0`). The detector's own devices stay at 1.52 V or below, and M0 and M1 at 1.97 V or below. The row is listed as unmet, with three recorded attempts that reached 2.051 V at best.

Over 16 fixed-seed mismatch samples at tt, in the `signoff run` of the last `.ci/run`, S21 stays at 13.55 dB or more, the noise figure at 2.22 dB or less and the detector rise at 106 mV or more.

## Curves

The curves are drawn by `make plots` from the records of `make curves` of 2026-12-24 in `doc/runs/`, which run the sweeps in `benches/sweeps/` on the extracted core at the five corners.

![S21 and S11 against frequency](curves_sparam.png)

With the tap matched, the tank's loaded Q is about 1.4, so S21 is nearly flat across the band. At tt it peaks at 14.09 dB near 2.375 GHz and falls to 13.73 dB at 2.48 GHz. The S11 dip lies at 2.42 GHz at tt (-29.9 dB).

![Noise figure against frequency](curves_noise.png)

![Detector test-pin voltage against input power](curves_detector.png)

The detector follows a square law up to about -25 dBm available input. Its resting level differs by corner (280 to 508 mV at -40 dBm), so a test program reads the rise between two input levels, not the level itself.

## Test mode

The controller shifts test_data into a 4-bit word on every rising test_clk while test_load is low. A rising test_clk with test_load high does not shift. It loads the mode register from the word when the word's upper two bits are the key 2'b10, and returns the mode to normal otherwise. A word is therefore sent as four bits MSB first with test_load low, then one edge with test_load high. test_rst_n clears the word and the mode at once, whatever the clock.

| Word, MSB first | Mode | test_pin | Detector |
|---|---|---|---|
| 1000 | normal | pulled to vss | off |
| 1001 | bias monitor | vb through a transmission gate | off |
| 1010 | detector | det_out through a transmission gate | on |
| 1011 | normal | pulled to vss | off |
| any word without the key 10 | normal | pulled to vss | off |
| after test_rst_n | normal | pulled to vss | off |

The mode changes at the load edge and holds until the next load or reset. A macro that powers up without a reset still amplifies, because the RF path does not depend on the mode. In the testmode bench the test pin is within 50 mV of the selected source 250 ns after the load edge at every corner.

The controller is synthesised, placed and routed to sky130_fd_sc_hd by the stock OpenROAD flow (`make flow`), on a 60 um by 60 um block. Its figures below are from the same `make characteristics` run.

| Figure | Value | Conditions |
|---|---|---|
| Self-checking bench | 0 failed checks | literal bit sequences for every mode, a bad key, a reset in mid-word and a load without a reset |
| Reset test | 0 unknown outputs | 128 copies, with test_clk, test_data and test_load each held at 0, 1, x or z, and test_rst_n unknown or floating before it is pulled low |
| Routing violations | 0 | after detailed routing |
| Setup slack | 4.811 ns | 20 ns test_clk, 5% derate, worst of ss -40 C 1.60 V and ff -40 C 1.95 V |
| Hold slack | 0.305 ns | the same |

## ESD protection

Each bonded signal pin has a dual-diode pad, the drain junctions of an off NMOS to vss and an off PMOS to vdd, 48 um each in six ballasted fingers. The supply has two clamps. The grounded-gate NMOS clamp (200 um) is the one the specification judges on capacitance and leakage. The RC-triggered clamp beside it carries a discharge, because the PDK's models give the grounded-gate clamp no snapback. Its timer (650 kohm into 1.8 pF, 1.17 us at tt and 0.89 to 1.50 us over the corners) holds a 2400 um NMOS on for the whole decay of a discharge, and three inverters drive its gate.

| Pin | Protection in the macro |
|---|---|
| rf_in, rf_out, iref, test_pin | dual-diode pad, to vdd and to vss |
| vdd, vss | RC-triggered clamp and grounded-gate clamp |
| src | none, its bonds end on the package ground with the vss bonds |
| test_clk, test_data, test_load, test_rst_n | none, they must enter through the chip's digital pad cells, whose own protection serves them |

The hbm benches zap the unpowered macro in its package with the JS-001 human-body network (100 pF charged to 2 kV, 1.5 kohm and 7.5 uH), over a 1 us window. The zapped pin takes the network, the named pin is grounded and every other pin floats. The table gives the worst of the five corners for each zap, from the run of `make characteristics` (`doc/runs/characteristics_hbm.txt`). The highest other gate oxide is over every MOS but M0 and the pad devices, and includes the reference and its replica on iref, the mux and detector devices, and both clamps. The pad voltage is the zapped pin's die pad against the grounded pin's at the peak current, and the record gives every pad's voltage at that instant.

| Zap | M0 gate to source | Highest other gate oxide | vdd to vss | Pad at peak current | Peak current |
|---|---|---|---|---|---|
| rf_in_pos_vss | 60.94 V | 2.3 V | 2.34 V | 60.9 V | 1.19 A |
| rf_in_neg_vss | 89.84 V | 24.2 V | 0.17 V | 89.8 V | 1.17 A |
| rf_in_pos_vdd | 58.72 V | 4.1 V | 0.62 V | 59.0 V | 1.19 A |
| rf_in_neg_vdd | 89.72 V | 24.8 V | 2.35 V | 91.8 V | 1.17 A |
| rf_out_pos_vss | 0.27 V | 2.4 V | 2.38 V | 60.9 V | 1.19 A |
| rf_out_neg_vss | 0.23 V | 0.8 V | 0.77 V | 89.6 V | 1.18 A |
| rf_out_pos_vdd | 0.18 V | 0.7 V | 0.67 V | 58.7 V | 1.19 A |
| rf_out_neg_vdd | 0.50 V | 2.4 V | 2.37 V | 91.5 V | 1.18 A |
| test_pos_vss | 2.61 V | 28.3 V | 2.38 V | 28.3 V | 1.21 A |
| test_neg_vss | 0.52 V | 12.2 V | 0.68 V | 12.6 V | 1.22 A |
| test_pos_vdd | 0.90 V | 27.2 V | 0.34 V | 27.5 V | 1.21 A |
| test_neg_vdd | 0.52 V | 14.7 V | 2.36 V | 14.7 V | 1.22 A |
| iref_pos_vss | 2.73 V | 60.2 V | 2.38 V | 60.2 V | 1.19 A |
| iref_neg_vss | 0.55 V | 88.4 V | 0.23 V | 88.4 V | 1.18 A |
| iref_pos_vdd | 0.75 V | 57.8 V | 0.68 V | 58.4 V | 1.19 A |
| iref_neg_vdd | 0.54 V | 88.3 V | 2.38 V | 90.3 V | 1.17 A |
| vdd_pos_vss | 0.27 V | 2.4 V | 2.38 V | 2.1 V | 1.23 A |
| vdd_neg_vss | 1.15 V | 2.5 V | 2.46 V | 2.5 V | 1.23 A |
| rf_in_pos_rf_out | 58.20 V | 3.6 V | 2.32 V | 144.8 V | 1.14 A |
| rf_in_neg_rf_out | 87.28 V | 24.3 V | 2.34 V | 145.5 V | 1.14 A |

M0's gate follows rf_in, so it sees the rf_in pad's own drop, 47 ohm up to vdd and 84 ohm down to vss by the working of `doc/notes/esd-diode-resistance.md`. The other pins' zaps keep it below 2.8 V, because the RC-triggered clamp holds vdd to 2.46 V or less. No gate-oxide breakdown figure for the PDK's 1.8 V devices was found in its documentation, so the gate figures carry no limit.

The clamps' leakage, the power-up figures and the vdd row are in the table of electrical characteristics. The limit on vdd is the grounded-gate clamp's drain breakdown in the PDK's nfet_01v8 model (bvs of 11.7 V) less 20%, so that the RC-triggered clamp carries the whole discharge.

## Model

`model/kagrel_lna.va` is a 50 ohm two-port for system simulation, compiled with OpenVAF. Its output into a matched load is a1·v + a3·v³ of the input voltage v, and a white noise current at the input gives the fitted noise figure against a 50 ohm source at 290 K.

| Parameter | Meaning | Unit |
|---|---|---|
| a1 | small-signal voltage gain into 50 ohm | V/V |
| a3 | third-order coefficient | 1/V² |
| nf_db | noise figure at 290 K | dB |
| r_port | port resistance, 50 by default | ohm |

The model bench (`signoff sim signoff/kagrel.toml model`) fits the model at each corner. Single-tone transistor transients of the whole macro at -35 and -25 dBm give the complex first- and third-order gains from amplitude and phase, and a1 and a3 follow from their magnitudes, with a3 negative when G3 lies more than 90 degrees from G1. A run at -30 dBm checks the fit. The noise figure is the transistors' .noise figure at 2.44 GHz. The fitted values from the same run are below (`doc/runs/characteristics_model.txt`).

| Corner | a1 (V/V) | a3 (1/V²) | G3 from G1 | nf_db | M0 current | Transistor gain at 2.44 GHz | Model gain at 2.44 GHz | IIP3 |
|---|---|---|---|---|---|---|---|---|
| tt | 4.986 | -137.4 | 169.4 deg | 2.18 dB | 4.60 mA | 13.96 dB | 13.95 dB | -3.14 dBm |
| ss_hot | 4.566 | -119.7 | 174.3 deg | 2.67 dB | 4.53 mA | 13.20 dB | 13.19 dB | -2.92 dBm |
| ss_cold | 5.022 | -108.2 | 164.3 deg | 1.72 dB | 4.53 mA | 14.03 dB | 14.02 dB | -2.07 dBm |
| ff_cold | 5.313 | -138.9 | 168.5 deg | 1.67 dB | 4.70 mA | 14.52 dB | 14.51 dB | -2.91 dBm |
| ff_hot | 4.880 | -159.7 | 175.3 deg | 2.58 dB | 4.68 mA | 13.78 dB | 13.77 dB | -3.89 dBm |

At -30 dBm the fit misses the transistors' gain by 0.02 to 0.09 of the third-order term there, against the bench's tolerance of 0.3. The two-tone run drives the model 30 dB below its fitted IIP3 and reads the third-order products at 2.437 and 2.443 GHz from its spectrum.

## Layout

The core is drawn in Magic from the kit's device generators and measures 197.2 um by 231.8 um (45,696 um² bounding box). It passes the KLayout and Magic DRC decks with no errors and matches its schematic in LVS (`signoff run signoff/kagrel_core.toml` of `make test`, 2026-12-24). M0 and M1 share their middle diffusion in one row of 180 fingers, the bias reference sits beside M0 in M0's finger geometry with a dummy at each end, and a substrate-tap ring encloses them. The replica of M1 sits in a ring of its own above the reference. The ESD pads sit at the left (rf_in) and right (rf_out) edges, the iref pad on the rails beside the rf_in pad, and both supply clamps in a band under the rails. The detector, test mux, test-pin pad and controller are not drawn yet.

![Layout of kagrel_core](kagrel_core_layout.png)

## Caveats

- The noise figure excludes ESD substrate coupling, which the extraction does not model.
- M0's gate resistance (1.72 ohm for 90 fingers of 3 um fed from both ends) is missing from the PDK's device model and from a capacitance-only extraction. It is carried as a resistor in the bench fixture ahead of the gate, computed from the poly sheet resistance and contact resistance of the drawn fingers. In the drawing each finger is contacted at one end and reaches the other end's contact through the poly bar that joins the fingers, which the 1.72 ohm does not count. In the fixture it also carries Cex's current, which overstates its noise. Its share of the noise figure is 0.28 dB at tt on the schematic core (`make gate-noise`).
- The sizing script centres the match with M0 and M1 as single nf = 90 devices. The extraction splits them into fingers, which the PDK's models give about 8% less gm, so the S11 dip sits at 2.42 GHz at tt rather than at 2.44 GHz.
- IIP3 comes from the model, fitted to transistor runs at each corner, not from a two-tone transistor run.
- At -10 dBm and a 1.98 V supply, the devices on the test pin and across the rails see up to 2.058 V, because the rails carry RF ripple on top of the supply. The highest device voltage row is unmet at the fast corners for that reason.
- The PDK's nfet_01v8 has no parasitic bipolar, so the grounded-gate clamp never snaps back in simulation, and its share of a positive zap is not simulated. The RC-triggered clamp carries the discharge in every run.
- The ESD diodes' series resistance is worked from the drawn geometry with the PDK's well sheet figures (`doc/notes/esd-diode-resistance.md`). It replaces the models' own fixed body network in the ESD devices only, and it leaves out conductivity modulation and the PMOS's vertical bipolar, so the pad voltages are an upper bound. The mux and detector devices on the pins keep the models' network.
- No gate-oxide breakdown figure of the PDK's 1.8 V devices was found, so the HBM gate figures are printed without a limit. At 2 kV the rf_in pad's own drop reaches M0's gate (90 V at worst by the working above), and a pad that holds it within a few volts needs about twice the pad capacitance that the input match absorbs today.
- Only the bonds of one net are coupled in the fixture. The coupling between bonds of different nets (the gate bond beside a source bond, vdd beside vss) is not modelled until the pad order is fixed.
