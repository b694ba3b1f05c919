# Kagrel

Kagrel is a 2.44 GHz low-noise amplifier hard macro on SKY130 for a BLE and 802.15.4 receiver. The input is an inductively degenerated cascode whose match is designed together with its pad, ESD diodes and gate bondwire. A low-voltage cascode mirror, with a replica of M1 beside the reference, sets M0's current from iref whatever the supply. A MIM capacitor across M0's gate and source (Cex) lowers the gate Q, so most of the series inductance can sit off-chip at Q 30. The sizing script's lowest-noise input puts the real term gm·Ls/(Cgs+Cex) at 50 ohm, the top of the technique's range, and the pad capacitance, the gate bond and an off-chip L-match cancel the rest of the reactance. A 400 ohm resistor in series with the cascode's small gate bypass keeps the drawn core stable. A squaring detector and a transmission-gate mux let a tester read the RF level, or the bias, at DC on one analog pin.

```
 board               package              macro
 port1 --Cdc--+--Lm--+--gate bond--pad--+-- rf_in [esd_pad]
              Cm                         | (trace and M0 gate resistance, Lg = 0)
             gnd        iref --[bias]--Rb+-- gate --[M0]--[M1]-- drain --+-- Ld, Rd -- vdd
                               | vb      Cex      |                       C1
                               |                 src                      +-- rf_out [esd_pad] --pad--bond--Cdc-- port2
                               |                 2 source bonds           C2     (tap held at vdd/2)
                               |                 to package ground        vss
                               +---------> [testmux] <------ det_out ---- [detector] <-- drain
                                             |    ^ sel_bias sel_det det_en
                    tester --pad-- test_pin [esd_pad]

 bypass (from the AGC) --[controller buffers]-- sel_bypass, sel_bypass_n --> core:
   rf_in --XCIN--[switch tee]--Rpath--XCOUT-- rf_out    (path on, tank's drain held at AC ground,
                                                          M1's feed from iref opened and its gate pulled low)
```

## Pins

| Pin | Type | Function |
|---|---|---|
| rf_in | RF input | amplifier input at the pad, with ESD diodes. It needs the board match, the gate bond and the bond order of the external parts |
| gate | internal | M0's gate, joined to rf_in by the on-chip trace |
| src | RF | M0's source, to two bonds of its own to the package ground |
| drain | RF | cascode drain, fed from vdd through the drain spiral Ld |
| rf_out | RF output | tap output, 50 ohm, held at vdd/2 behind a DC block |
| iref | bias input | 100 uA sourced into the pin, which also biases M1's gate and sits 0.30 V or more below vdd at 1.62 V |
| test_pin | analog output | test-mode readout at DC, pulled to vss in normal mode |
| test_clk | digital input | serial clock, rising edge |
| test_data | digital input | serial data, MSB first |
| test_load | digital input | loads the held word at a rising test_clk |
| test_rst_n | digital input | asynchronous reset to normal mode, active low |
| bypass | digital input | gain-step bypass from the receiver's AGC, active high: the cascode is cut off and a resistive path joins rf_in to rf_out |
| vdd, vss | supply | 1.62 to 1.98 V, two bonds each |

rf_in, rf_out, iref and test_pin each have a dual-diode ESD pad, and the supply has an RC-triggered clamp beside the grounded-gate clamp. The serial test inputs have no ESD device in the macro and must enter through the chip's digital pad cells.

The test mode is a 4-bit word sent MSB first on four rising test_clk edges with test_load low, then loaded by one rising edge with test_load high. The words are 1000 (normal, test pin at vss), 1001 (bias monitor, vb on the test pin) and 1010 (detector, det_out on the test pin). Code 11, a word without the key 10, and test_rst_n all give normal mode.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V (1.8 V typical) |
| Temperature | -40 to 85 C |
| Band | 2.40 to 2.48 GHz |
| Bias current into iref | 100 uA |
| RF source and load | 50 ohm, through the external match and DC blocks |
| test_clk period | 20 ns or longer |
| Tester load on test_pin | 5 pF in parallel with 1 Mohm |
| Bond pairs | src, vdd and vss each on two neighbouring bonds at a 75 um pad pitch, coupled with k of 0.41 (src, 0.71 mm) and 0.47 (supplies, 1 mm). The bonds are placed in the order of the datasheet's section "External parts". Another order can fail the Rollett K or S11 row, even with only pins that carry no RF current beside rf_in |
| Highest input in normal mode | -10 dBm, for the device-voltage row |

The bond coupling is the mutual inductance of two equal parallel straight filaments (F. W. Grover, "Inductance Calculations: Working Formulas and Tables", the section on parallel filaments of equal length). The sizing script sizes with it, and the fixture carries it as K lines. The external parts and the electrical characteristics over the five corners are in `doc/datasheet.md`.

## Results

The core (kagrel_lna, kagrel_bias, the ESD pads at rf_in, rf_out and iref, and the two supply clamps) is drawn in Magic and every transistor row runs on its extraction, with capacitance only and the lumped coils, bonds and board parts put back. The detector, test mux, test-pin pad and select buffers are still schematics in these runs, and the ESD pad and clamp rows measure the schematic cells alone. signoff labels any run that holds a schematic part "on the schematic", so its table says so for every row. The IIP3 row comes from the Verilog-A model, fitted at each corner to transistor runs of the whole macro. The controller's RTL runs in ngspice through d_cosim in the testmode and function benches.

The corner figures are from `make characteristics` of 2026-12-25 (`doc/runs/characteristics.csv`), on the design with the gain-step bypass, and the mismatch figures from `signoff run signoff/kagrel.toml` of the same day's `.ci/run`. Worst is the worst of the five corners. Mismatch is 16 fixed-seed samples at tt.

| Row | Limit | tt | Worst (corner) | Mismatch worst |
|---|---|---|---|---|
| S21, 2.40 to 2.48 GHz | at least 10 dB | 13.25 dB | 12.38 dB (ss_hot) | 12.81 dB |
| Noise figure at 2.44 GHz | at most 4.5 dB | 2.17 dB | 2.67 dB (ss_hot) | 2.25 dB |
| Noise figure at tt against the design before the bypass, 2.18 dB (project row) | at most 0.1 dB higher | 0.01 dB lower | | |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -12.5 dB | -10.5 dB (ss_hot) | |
| Rollett K, 0.1 to 10 GHz | above 1 | 1.33 | 1.31 (ff_hot) | |
| abs(Delta), 0.1 to 10 GHz (project row) | at most 1 | 0.987 | 0.988 (ss_hot) | |
| Detector rise, -30 to -20 dBm | at least 20 mV | 98.0 mV | 75.7 mV (ss_hot) | 91.1 mV |
| Detector filter corner at the test pin (project row) | at least 20 MHz | 45.5 MHz | 38.2 MHz (ss_hot) | |
| Supply power, worst mode | at most 15 mW | 9.04 mW | | |
| Transient gain of the whole macro, -30 dBm | at least 10 dB | 13.52 dB | 12.69 dB (ss_hot) | |
| Bias monitor against M0's gate (project row) | at most 20 mV | 2.54 mV | 7.13 mV (ss_cold) | |
| M0's current change when the bias is read (project row) | at most 0.5% | 0.005% | 0.13% (ff_cold) | |
| Highest device voltage at -10 dBm (project row) | at most 1.98 V | 1.86 V | 2.052 V (ff_cold), unmet | |
| ESD pad capacitance at 0.8 V, schematic pad (project row) | at least 90 fF | 121 fF | 104 fF (ff_cold) | |
| Grounded-gate clamp capacitance and leakage, schematic clamp | measured | 264 fF, 0.02 nA | 1.10 nA (ff_hot) | |
| IIP3, model from 2.439 and 2.441 GHz tones | at least -10 dBm | -2.67 dBm | -3.65 dBm (ff_hot) | |
| Model gain against transistors at 2.44 GHz | within 1 dB | 0.007 dB | 0.013 dB (ff_cold) | |
| Test-pin readings against the loaded mode | no errors | 0 | 0 | |
| Supply clamp current after power-up (locked start-up row) | at most 10 uA | 0.0004 uA | 0.038 uA (ff_hot) | |
| Supply current during the power-up ramp above the settled current (project row) | at most 2 mA | 0.052 mA | 0.056 mA (ss_cold) | |
| RC-triggered clamp leakage at 1.98 V, schematic clamp (project row) | at most 5 uA | 0.0009 uA | 0.039 uA (ff_hot) | |
| vdd to vss over the 2 kV vdd zaps (project row) | at most 9.36 V | 2.34 V | 2.44 V (ss_hot) | |
| M0's gate over the 2 kV zaps of rf_in, other pins | measured | 88.3 V, 2.6 V | 90.1 V, 2.6 V | |
| Controller bench, failed checks | none | 0 | | |
| Controller reset test, unknown outputs | none | 0 | | |
| Controller flow, routing violations | none | 0 | | |
| Controller flow, setup and hold slack | at least 0 ns | 0.515 ns, 0.297 ns | | |

In bypass (project rows, from the same run):

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| S21, lowest across 2.40 to 2.48 GHz | at least -10 dB | -9.59 dB | -11.47 dB (ss_hot), unmet at ss_hot and ss_cold |
| S21, highest across 2.40 to 2.48 GHz | at most -2 dB | -9.00 dB | -7.42 dB (ff_cold) |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -8.63 dB | -7.59 dB (ss_cold), unmet |
| Rollett K, 0.1 to 10 GHz | above 1 | 1.072 | 1.069 (ff_cold) |
| abs(Delta), 0.1 to 10 GHz | at most 1 | 0.983 | 0.983 (ff_cold) |
| Gain compression at 0 dBm against -20 dBm | at most 1 dB | -0.13 dB | -0.21 dB (ff_cold), an expansion |
| Supply power | at most 0.5 mW at tt | 0.340 mW | |
| M0's DC gate voltage against normal mode | within 10 mV | 0.003 mV | 0.003 mV (tt) |
| Highest device voltage at 0 dBm | at most 1.98 V | 1.897 V | 2.097 V (ff_hot), unmet at ff_cold and ff_hot |
| Gain 500 ns after each edge of the bypass pin against its final value | within 1 dB | 0.027 dB | 0.032 dB (ff_hot) |
| Noise figure at 2.44 GHz | printed | 6.38 dB | 9.07 dB (ss_hot) |
| IIP3, model from its bypass fit | at least +10 dBm | 10.50 dBm | 8.50 dBm (ff_cold), unmet |
| Fit's miss at the -10 dBm check run | at most 0.3 | 0.19 | 0.32 (ff_cold), unmet |
| Model gain against transistors in bypass | within 1 dB | 0.008 dB | 0.019 dB (ss_cold) |

The NF stretch row (3.5 dB at every corner) is met. The S11 stretch row (-12 dB at every corner) is met at tt and the fast corners and missed at ss_hot and ss_cold (-10.48 dB), since the tap capacitor went to 0.075 pF for Rollett K with the bypass cell drawn; it is printed and gates nothing. The controller's rows run once, in Icarus and in the OpenROAD flow, and the flow times its own slow and fast corners.

M0 draws 4.60 mA at tt and 4.53 to 4.70 mA over the corners (the sparam bench's m0_id_ma), and `make supply-sweep` moves it by 1.4% from 1.62 to 1.98 V (`doc/runs/supply_sweep.txt`). NF at tt is 0.14 dB above the 2.04 dB of the design before the review repairs. The replica bias bought most of it, because M0 now runs at 0.40 V of Vds where it had 0.89 V, and the coupled source bonds and the wiring order in the sizing script the rest.

The hbm benches zap the unpowered macro in its package at 2 kV (JS-001: 100 pF, 1.5 kohm, 7.5 uH), every bonded signal pin against vss and vdd, vdd against vss and rf_in against rf_out, in both polarities, 20 zaps at every corner. The PDK's models give the grounded-gate clamp no snapback, so an RC-triggered clamp (a 1.17 us timer driving 2400 um of NMOS across the supply) stands beside it and holds vdd to 2.44 V at worst. Each ESD diode carries the well or substrate resistance of its drawing in place of the models' fixed body network (the note "Series resistance of the ESD diodes"). The datasheet's ESD section has every zap's figures. A supply ramp of 20 us leaves 0.038 uA in the clamps 5 us after its end at worst (the locked start-up row).

The open items, with their reasons, are listed in `signoff/pending`:

- The device-voltage row misses at ff_cold (2.052 V) and ff_hot (2.041 V). The devices that set it sit on the test pin or across the rails, and at -10 dBm they see the 1.98 V supply plus the rails' RF motion (ff_cold waveforms of `signoff sim signoff/kagrel.toml soa --corner ff_cold --samples 0`, on the design before the bypass). Three recorded attempts on that design (`doc/runs/soa_attempt_*.txt`) reached 2.051 V at best, and the row lists them as out of reach.
- In bypass, S21 misses -10 dB at ss_hot (-11.47 dB) and ss_cold (-10.60 dB) and S11 misses -8 dB at ss_cold (-7.59 dB). The board match is fixed, so the path pays for the pad's conductance in series resistance; four recorded edits of the path (`make bypass-match-attempts`) trade one row against the other (the note "Bypass: gain and match against the plan's budget").
- In bypass, the highest device voltage at 0 dBm misses at ff_cold (2.092 V) and ff_hot (2.097 V), where the cut-off M1 has its drain on the 1.98 V supply with the rails' ripple, and the devices across the rails reach 2.05 V as in normal mode. The model's bypass IIP3 misses +10 dBm at ff_cold (8.50 dBm), with its -10 dBm check at 0.32 against 0.3; three recorded attempts at tt (`make bypass-iip3-attempts`) did not lift it (the note "Bypass: device voltage and the model's fit at the fast corners").
- The HBM gate rows have no limit, because no gate-oxide breakdown figure of the kit's 1.8 V devices was found. At 2 kV the rf_in pad's own diodes, with their well resistance worked from the drawing, put up to 90.1 V on M0's gate, and the reference on iref sees 88.7 V (the note "Series resistance of the ESD diodes"). The zaps of the other pins keep M0's gate at 2.7 V or less. The bypass path's DC blocks carry the RF pins' zaps onto its series switches, 54.9 V in the rf_out zaps and 50.0 V in the rf_in zaps, where every gate but M0's stayed at 4.1 V or less before the bypass (the note "Bypass: the path's DC blocks carry the zaps onto the switches", which proposes junction diodes from the path nodes to vdd; they are not in this design).
- Two planted faults are listed misses: the ESD junction fault, which no row aimed at S11 can see on the drawn pad, and the mirror fault that straps in the reference's dummies, which halves M0's current but leaves the model's IIP3 at -3.3 dBm at worst. A planted RC-timer fault, the timer capacitor on vdd, leaves the RC-triggered clamp off and is caught by the vdd row of the supply zaps (26 to 46 V against 9.36 V). A decade slip in the same mirror ratio is caught by the iip3 row. The planted fault feed_left_on_in_bypass, M1's feed from the iref pin left on in bypass, is caught by the bypass settle row at every corner: 500 ns after bypass ends the gain is still 1.12 to 1.46 dB off its final value, with M0's gate 38 to 45 mV low.

Outside CI, `make crossings` runs each block's shortest bench at the corners where the supply and temperature ranges cross the process and passive corners, and `make mismatch` records S11, Rollett K and M0's current over the mismatch samples. Both are recorded in `doc/runs/`, and every row they run holds there (S21 13.07 dB, NF 2.70 dB, K 1.26 and a detector corner of 41.9 MHz at worst over the crossings, rerun on the design with the HBM check's clamp and iref pad, and M0 from 4.38 to 5.22 mA over the mismatch samples of the design before them).

## Drawn core

`layout/kagrel_core.tcl` draws the core from the kit's Magic device generators with explicit placement and wires. M0 and M1 share their mid diffusion in one row of 180 fingers, the bias reference sits beside M0 in M0's finger geometry with a dummy at each end, and a substrate-tap ring encloses them. The replica of M1 sits in a ring of its own just above the reference, and the cascode's feed from iref runs across the top on metal 3. The ESD pads sit at the left (rf_in) and right (rf_out) edges, each PMOS in an n-well ring, and the iref pad sits on the rails beside the rf_in pad. Both supply clamps lie in a band under the rails, the RC-triggered clamp's NMOS in one row of 200 fingers with its timer and trigger beside it, and the grounded-gate clamp in ballasted fingers like the pads. The decoupling and snubber capacitors fill the lower part. The bypass path, the drain hold and their bias resistors sit above the RF rows, with the input DC block over the rf_in pad and the cascode's cut-off devices beside XRCAS. The notes "Layout of the core" and "Layout of the gain-step bypass" have the arrangement and the generator traps.

| Figure | Value |
|---|---|
| Size | 197.2 um by 273.0 um |
| Area (bounding box) | 53,829 um2 |
| DRC (KLayout deck and Magic's full rules) | no errors |
| LVS | match |
| Extracted wiring capacitance | 4,331 fF, of which 1,988 fF between vdd and vss |
| core_s21, core alone in the fixture | 13.32 dB at tt, 12.44 dB at worst (ss_hot) |

These are from `signoff run signoff/kagrel_core.toml` of the same `make test`, which ends SIGNOFF PASS. The planted fault layout_dropped_contact, a missing via2 between M0's source and Cex's bottom plate, fails its LVS.

![Layout of kagrel_core](doc/kagrel_core_layout.png)

## Caveats

- The noise figure leaves out ESD substrate coupling, which extraction does not model.
- M0's gate resistance (1.72 ohm for 90 fingers of 3 um fed from both ends) is absent from the kit's models and from a capacitance-only extraction. It stands as a resistor in the package fixture ahead of the core's gate port, so it also carries Cex's current, which overstates its noise. `make gate-noise` puts its share of NF at 0.28 dB at tt on the schematic core. In the drawing each finger is contacted at one end and reaches the other end's contact through the poly bar that joins the fingers, which the 1.72 ohm does not count.
- The PDK's nfet_01v8 has no parasitic bipolar, so the grounded-gate clamp's share of a positive zap is not simulated, and the ESD diodes' series resistance is worked from the drawing by sheet resistance, which leaves out conductivity modulation, so the HBM pad voltages are an upper bound.
- The fixture couples only the bonds of one net (the source pair and each supply pair), so its figures leave out the gate bond's coupling to the other bonds, which moves S11 and K with the bond order.
- The sizing script centres the match with the extracted wiring but with M0 and M1 as single nf = 90 instances. The extraction splits them into fingers, which the kit's models give about 8% less gm, so the S11 dip sits near 2.40 GHz at tt. With the tap matched, the tank's loaded Q is low, so S21 is nearly flat and falls by about 0.6 dB from its peak near 2.35 GHz to 2.48 GHz at tt (`doc/runs/curves_sparam.txt`).

## Commands

```
make          # sizing script, layout, controller, model, then the tt benches with their figures
make layout   # kagrel_core from layout/kagrel_core.tcl into build/layout
make rtl      # the controller's register logic for d_cosim, into build/rtl
make model    # the Verilog-A model compiled by OpenVAF into build/model
make logic    # the controller's self-checking bench and reset test in Icarus
make flow     # the controller through the stock OpenROAD flow for sky130hd
make test     # pytest, then signoff run on each configuration in signoff/
make ci-time  # wall times of the last make test, whole and per bench, into doc/runs/ci_time.txt
```

`make` runs the benches of TT_BENCHES in one signoff sim at tt without the mismatch samples, JOBS at a time (every core by default), into `build/benches`. The samples run in `make test`, which stamps its start and end in `build/ci_time`. `make ci-time` reads those stamps and the run folders that signoff run leaves in `build/signoff`, and fails if any of them is missing or unreadable.

`make sweeps` reruns the recorded runs in `doc/runs/` (gate noise, compression, third-order phase, the supply sweep of M0's current, mismatch, crossings, the pad PMOS at ESD currents and the positive zaps of every pin to vss), and `make layout-plot` redraws the layout picture. Three records of the bypass mode have targets of their own: `make bypass-match-attempts` (the bypass S21 and S11 at every corner against edits of the path), `make bypass-iip3-attempts` (the model's bypass fit at tt against edits of the path) and `make model-reltol` (the bypass fit at two tolerances). The datasheet's records come from `make characteristics` (every row's bench at the five corners, with each zap's figures in `doc/runs/characteristics_hbm.txt`) and `make curves` (the swept S-parameters, noise figure and detector level), and `make plots` draws its curves from them. `.ci/run` installs what it needs and calls `make test`.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, tclsh, Magic, netgen, KLayout, Icarus Verilog, OpenVAF, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. `make plots` also needs matplotlib, which CI does not use. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the two levels `kagrel_core` and `kagrel_top` |
| `package/` | the bench fixture: board match, bonds, spirals, supply, bench current and test-pin load |
| `benches/` | plain ngspice testbenches, the controller's Icarus benches in `benches/logic/`, and the recorded sweeps in `benches/sweeps/` |
| `rtl/` | the test-mode controller in SystemVerilog |
| `flow/` | the script and design configuration for the stock OpenROAD flow |
| `model/` | the Verilog-A model, and the Tcl bench that fits it, with its spectrum reading and fit |
| `sizing/` | the Tcl sizing script, its nodal solver, its inputs and the operating-point deck it reads |
| `layout/` | the Magic script that draws kagrel_core, and the script that draws its picture |
| `signoff/` | the two configurations, their locked limits, the pending list, and the crossing corners in `signoff/crossings/` |
| `tests/` | pytest for the sizing script and the model's fit and spectrum reading, their cases, and the planted faults |
| `doc/` | the datasheet, the design review table, design notes, recorded runs, the curves and the layout picture |
