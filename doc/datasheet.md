# Kagrel 2.44 GHz low-noise amplifier

Kagrel is the receive-side low-noise amplifier of our BLE and 802.15.4 transceiver, a hard macro on SKY130. It covers the 2.40 to 2.48 GHz ISM band with 12.4 dB of gain or more and a noise figure of 2.67 dB or less at every corner, with the pad, ESD and bondwires in place, from a 1.62 to 1.98 V supply.

The input stage is an inductively degenerated cascode designed together with its pad. The real input term gm·Ls/(Cgs+Cex) sits at 50 ohm, and the pad and ESD capacitance, the gate bondwire and a board L-match cancel the rest of the reactance. A MIM capacitor across M0's gate and source (Cex) lowers the gate Q, so the series inductance can sit off-chip at Q 30 and no gate spiral is needed. The drain tank has a capacitive tap that matches the output to 50 ohm. M0 is biased by a resistor-isolated low-voltage cascode mirror from a 100 uA bench current. A replica of M1 gives the reference M0's drain voltage, so M0's current holds within 1.4% over the supply range (`make supply-sweep`, `doc/runs/supply_sweep.txt`).

Our tester has no receive-side RF probes, so the macro carries a test mode that is read at DC. A squaring detector at the drain and a transmission-gate mux put either the detector's output or the bias node on one analog test pin. A small serial controller selects the mode and resets to normal operation. The RF path works in every mode.

For strong inputs the receiver's AGC can step the gain down by about 23 dB with the `bypass` pin. In bypass the cascode is cut off with M0's bias held, and a resistive path of MIM blocks, two series switches and a resistor carries rf_in to rf_out with about -9.6 dB of S21 at tt, so the mixer is not compressed by inputs up to 0 dBm. The section "Bypass mode" gives its figures.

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

        AGC --> bypass --[controller: buf_4, inv_2]--> sel_bypass, sel_bypass_n --> core:
          rf_in --Cin--[switch tee]--Rpath--Cout-- rf_out   (path on, drain held at AC ground,
                                                            M1's feed from iref opened, M1's gate low)
```

## Pins

| Pin | Type | Function |
|---|---|---|
| rf_in | RF input | Amplifier input at the pad, with ESD diodes. It needs the board match, the gate bond and the bond order of the external parts. |
| gate | internal | M0's gate, joined to rf_in by the on-chip trace |
| src | RF | M0's source, bonded to the package ground by two bonds of its own, apart from vss |
| drain | RF | Cascode drain, fed from vdd through the drain spiral Ld |
| rf_out | RF output | Tap output, matched to 50 ohm and held at vdd/2. It needs a DC block. |
| iref | bias input | Bias current of 100 uA, sourced into the pin from the supply. The pin also biases M1's gate and sits 0.30 V or more below vdd at 1.62 V (0.39 V at tt), which the source must allow (the note "Bias: replica of the cascode", section "Headroom"). |
| test_pin | analog output | Test-mode readout at DC, pulled to vss in normal mode |
| test_clk | digital input | Serial clock of the controller, rising-edge active |
| test_data | digital input | Serial data, MSB first |
| test_load | digital input | Loads the held word into the mode register at a rising test_clk |
| test_rst_n | digital input | Asynchronous reset to normal mode, active low |
| bypass | digital input | Gain-step bypass from the receiver's AGC, active high, vdd logic. High cuts off the cascode and joins rf_in to rf_out through the bypass path. It is apart from the serial test port, and the test modes work in either state. |
| vdd | supply | 1.62 to 1.98 V, two bonds |
| vss | ground | Two bonds to the package ground |

The controller's outputs stay inside the macro. sel_bias, sel_det and det_en are each driven by a sky130_fd_sc_hd__buf_2 on vdd. bypass passes through a sky130_fd_sc_hd__buf_4 to sel_bypass, which drives the path's switches, the drain hold and the cascode's cut-off devices, and through a sky130_fd_sc_hd__inv_2 to sel_bypass_n, which drives the shunt switch of the path's tee.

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
| Input power, bypass | | | 0 | dBm |

The logic inputs swing from vss to vdd. The bypass pin is asynchronous to test_clk. The benches drive them through 50 ohm and 5 pF with 1 ns edges, and the tester changes test_data, test_load and test_rst_n on the falling edge of test_clk.

## External parts

The match was solved once by the sizing script at the typical corner, and the same values are used at every corner. Bondwires have a Q of 30 and the drain spiral a Q of 8 at 2.44 GHz. The two bonds of each pair run side by side at the 75 um pad pitch, and their coupling is the mutual inductance of two equal parallel straight filaments (F. W. Grover, "Inductance Calculations: Working Formulas and Tables", the section on parallel filaments of equal length).

The bonds are placed in this order, from one end: rf_out, vdd, vdd, src, src, a pin with no RF current, vss, vss, a pin with no RF current, rf_in, a pin with no RF current, with the other pins beyond either end. The gate bond couples to bonds several pads away, and a bond that carries M0's drain current (src or vdd) puts a voltage into the gate loop that cancels part of the degeneration. The vss pair between rf_in and the src pair offsets part of it. Another order can fail the Rollett K or S11 row, even with only pins that carry no RF current beside rf_in.

| Part | Value | Placement |
|---|---|---|
| Input DC block | 15 pF | board, in series at port 1 |
| Cm | 2.091 pF | board, shunt to ground |
| Lm | 4.155 nH, Q 30 | board, in series towards the package |
| Gate bond | 1.0 nH | package to rf_in |
| Source bonds | two of 0.722 mm (0.722 nH each), k of 0.41 between them | src to package ground |
| Ld | 3.893 nH, Q 8 | on-chip spiral from vdd to drain, lumped outside the drawn core |
| Output bond | 1.0 nH | rf_out to package |
| Output DC block | 15 pF | board, in series at port 2 |
| Supply bonds | two of 1 nH on each rail, k of 0.47 between the two | |
| Supply decoupling | 100 pF | board |

## Electrical characteristics

Every figure below comes from `make characteristics` of 2026-12-25, which runs `signoff sim signoff/kagrel.toml` on every row's bench at the five corners without mismatch and records the values in `doc/runs/characteristics.csv`. Typical is the tt corner, and least and greatest are over the five corners. The bypass figures are in the section "Bypass mode".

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
| S21 | lowest across 2.40 to 2.48 GHz | 12.38 | 13.25 | 13.98 | at least 10 dB | extracted core |
| Noise figure | 2.44 GHz, 50 ohm source at 290 K | 1.66 | 2.17 | 2.67 | at most 4.5 dB | extracted core |
| Noise figure against the design before the bypass | 2.44 GHz at tt, against 2.18 dB | | -0.01 | | at most 0.1 dB higher | extracted core |
| S11 | highest across 2.40 to 2.48 GHz | -16.29 | -12.50 | -10.48 | at most -8 dB | extracted core |
| Rollett K | lowest from 0.1 to 10 GHz | 1.31 | 1.33 | 1.37 | above 1 | extracted core |
| abs(Delta) | highest from 0.1 to 10 GHz | 0.985 | 0.987 | 0.988 | at most 1 | extracted core |
| IIP3 | two tones at 2.439 and 2.441 GHz | -3.65 | -2.67 | -1.45 | at least -10 dBm | model |
| Model gain against transistors | magnitude of the difference at 2.44 GHz | 0.007 | 0.007 | 0.013 | at most 1 dB | model and extracted core |
| Transient gain of the whole macro | -30 dBm at 2.44 GHz, after the controller's reset | 12.69 | 13.52 | 14.15 | at least 10 dB | extracted core |
| Supply power | detector mode, the highest of the three | | 9.04 | | at most 15 mW at tt | extracted core |
| Detector rise | test pin, tone from -30 to -20 dBm | 75.7 | 98.0 | 129.1 | at least 20 mV | extracted core |
| Detector filter corner | at the test pin with 5 pF, lower of rising and falling steps | 38.2 | 45.5 | 66.1 | at least 20 MHz | extracted core |
| Bias monitor error | test pin against M0's DC gate voltage, 1 Mohm meter | 2.12 | 2.54 | 7.13 | at most 20 mV | extracted core |
| M0's current change when the bias is read | against normal mode, 1 Mohm meter | 0.005 | 0.005 | 0.13 | at most 0.5% | extracted core |
| Highest device voltage | Vgs, Vgd or Vds of any MOS, -10 dBm tone, normal and detector mode | 1.67 | 1.86 | 2.052 | at most 1.98 V, unmet at ff_cold and ff_hot | extracted core |
| Test-mode errors | each mode loaded by the controller, read at the test pin | 0 | 0 | 0 | none | extracted core, controller RTL |
| ESD pad capacitance | at 0.8 V | 104 | 121 | 138 | at least 90 fF | schematic pad |
| Grounded-gate clamp capacitance | at 2.44 GHz | 223 | 264 | 304 | none | schematic clamp |
| Grounded-gate clamp leakage | at vdd | 0.002 | 0.023 | 1.10 | none (nA) | schematic clamp |
| RC-triggered clamp leakage | at 1.98 V, timer settled | 0.00001 | 0.0009 | 0.039 | at most 5 uA | schematic clamp |
| Supply clamp current after power-up | 5 us after a 20 us ramp to the corner's supply | 0.0004 | 0.0004 | 0.038 | at most 10 uA | extracted core |
| Supply current during the ramp above the settled current | 20 us ramp | 0.049 | 0.052 | 0.056 | at most 2 mA | extracted core |
| vdd to vss over the 2 kV vdd zaps | unpowered, both polarities | 2.27 | 2.34 | 2.44 | at most 9.36 V | extracted core |

Supply power is bounded at the typical corner only. At tt it is 8.60 mW in normal mode, 8.60 mW in bias-monitor mode and 9.04 mW in detector mode, with 4.78 mA from vdd in normal mode (`signoff sim signoff/kagrel.toml power --corner tt --samples 0`, 2026-12-25). M0 draws 4.60 mA at tt and 4.53 to 4.70 mA over the corners. The noise-figure stretch goal (at most 3.5 dB at every corner) is met. The S11 stretch goal (at most -12 dB at every corner) is met at tt and the fast corners but not at ss_hot and ss_cold (-10.48 dB), since the tap capacitor went from 0.25 to 0.075 pF for Rollett K with the bypass cell's drawing (the note "LNA: Rollett K with the coupled supply bonds"); before the bypass it was -12.46 dB at worst.

The highest device voltage misses its 1.98 V row at ff_cold (2.052 V) and ff_hot (2.041 V), where the supply itself is 1.98 V. The test pin's ESD PMOS sets it, because at -10 dBm both rails move by about 50 mV against the board ground while the tester's 5 pF holds the pin, and the devices across the rails see about 19 mV of ripple (ff_cold waveforms of `signoff sim signoff/kagrel.toml soa --corner ff_cold --samples 0`, on the design before the bypass). The row is listed as unmet, with three recorded attempts that reached 2.051 V at best on that design.

Over 16 fixed-seed mismatch samples at tt, in the `signoff run` of the bypass issue's last `.ci/run` (2026-12-25), S21 stays at 12.81 dB or more, the noise figure at 2.25 dB or less and the detector rise at 91.1 mV or more.

## Curves

The curves are drawn by `make plots` from the records of `make curves` of 2026-12-25 in `doc/runs/`, which run the sweeps in `benches/sweeps/` on the extracted core at the five corners.

![S21 and S11 against frequency](curves_sparam.png)

With the tap matched, the tank's loaded Q is low, so S21 is nearly flat across the band. At tt it peaks at 13.84 dB near 2.35 GHz and falls to 13.25 dB at 2.48 GHz. The S11 dip lies near 2.40 GHz at tt (-22.5 dB at 2.40 GHz) and ss_hot and ss_cold (near 2.35 GHz), and at 2.43 GHz at the fast corners.

![Noise figure against frequency](curves_noise.png)

![Detector test-pin voltage against input power](curves_detector.png)

The detector follows a square law up to about -25 dBm available input. Its resting level differs by corner (280 to 507 mV at -40 dBm), so a test program reads the rise between two input levels, not the level itself.

## Bypass mode

The bypass pin steps the gain down by about 23 dB for strong inputs. It comes from the receiver's AGC, apart from the serial test port, and the test modes work in either of its states.

| State of bypass | Cascode | rf_in to rf_out | M0's gate | Drain |
|---|---|---|---|---|
| low | on, M1's gate fed from iref through XRCAS | the path's series switches off and the tee's shunt on | biased from iref through Rb | the tank, feeding the tap |
| high | cut off: M1's feed from the iref pin opened and M1's gate pulled to vss | a MIM block of about 1.1 pF, a tee of two 30 um series switches, two 0.6 um high-resistance poly resistors in parallel, a 3.6 pF MIM block | held at its normal bias, within 0.003 mV | held at AC ground by 60 um of NMOS behind 3.6 pF |

M0's gate keeps its bias in bypass, because its DC path through Rb runs into the board's 15 pF DC block, whose time constant of 0.55 us would take about 2 us to settle. iref keeps flowing into the reference, so the iref pin and the bias source see no step. The drain hold takes the tank off rf_out and keeps M1's drain from swinging above vdd. The path's own terminals are biased from a resistive divider through high-resistance poly resistors 60 um long, and the shunt switch of its tee grounds the path's midpoint in normal mode, so the path loads the normal-mode match by about 12 to 22 fF at each of rf_in, the tap and the drain (the note "Sizing: the bypass cell's loads"). Normal-mode NF at tt is 2.17 dB, against 2.18 dB before the bypass devices.

### Switching

The settle bench drives the pin through 100 ohm with 2 ns edges, holds bypass high for 1.2 us and reads the gain of a -30 dBm tone in bursts before and after each edge (`make characteristics`, and `signoff sim signoff/kagrel.toml bypass_settle --samples 0` of 2026-12-25 for the figures that have no row).

| Corner | Gain error 500 ns after the rising edge | Gain error 500 ns after the falling edge | First burst after the falling edge within 1 dB | M0's gate 500 ns after the falling edge, against before |
|---|---|---|---|---|
| tt | 0.004 dB | 0.027 dB | 100 ns | +1.14 mV |
| ss_hot | 0.008 dB | 0.021 dB | 100 ns | +0.93 mV |
| ss_cold | 0.005 dB | 0.023 dB | 100 ns | +0.91 mV |
| ff_cold | 0.002 dB | 0.027 dB | 100 ns | +1.30 mV |
| ff_hot | 0.003 dB | 0.032 dB | 100 ns | +1.24 mV |

The first burst after each edge is 100 ns late, so the gain is within 1 dB of its final value within 100 ns of either edge at every corner. The controller's flow bounds the path from the pin to both selects at 2 ns, and its worst setup slack is 0.515 ns. Holds shorter than 1.2 us were not simulated.

### Figures

From `make characteristics` of 2026-12-25 on the extracted core. The S21, S11, K, Delta, gate, power and NF figures are from the bypass bench's AC and noise runs; compression and device voltage from transistor transients at 0 dBm against -20 dBm.

| Parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| S21, lowest across 2.40 to 2.48 GHz | -9.59 | -11.47 | -10.60 | -7.98 | -9.11 | at least -10 dB, unmet at ss_hot and ss_cold |
| S21, highest across 2.40 to 2.48 GHz | -9.00 | -10.82 | -9.90 | -7.42 | -8.66 | at most -2 dB |
| S11, highest across 2.40 to 2.48 GHz | -8.63 | -8.71 | -7.59 | -8.48 | -10.60 | at most -8 dB, unmet at ss_cold |
| Rollett K, lowest from 0.1 to 10 GHz | 1.072 | 1.077 | 1.070 | 1.069 | 1.082 | above 1 |
| abs(Delta), highest from 0.1 to 10 GHz | 0.983 | 0.982 | 0.982 | 0.983 | 0.983 | at most 1 |
| Noise figure at 2.44 GHz | 6.38 | 9.07 | 6.27 | 3.99 | 6.93 | printed, dB |
| Gain at 0 dBm | -9.13 | -11.03 | -10.09 | -7.46 | -8.76 | dB |
| Gain compression at 0 dBm against -20 dBm | -0.13 | -0.08 | -0.15 | -0.21 | -0.08 | at most 1 dB (negative is expansion) |
| Highest device voltage at 0 dBm | 1.897 | 1.710 | 1.711 | 2.092 | 2.097 | at most 1.98 V, unmet at ff_cold and ff_hot |
| M0's DC gate voltage against normal mode | 0.003 | 0.002 | 0.002 | 0.003 | 0.003 | within 10 mV |
| Supply power | 0.340 | 0.274 | 0.280 | 0.425 | 0.414 | at most 0.5 mW at tt |
| Gain error 500 ns after each edge, larger | 0.027 | 0.021 | 0.023 | 0.027 | 0.032 | at most 1 dB |
| IIP3 from the model's bypass fit | 10.50 | 12.33 | 10.07 | 8.50 | 10.44 | at least +10 dBm, unmet at ff_cold |
| Model gain against transistors | 0.008 | 0.010 | 0.019 | 0.010 | 0.002 | at most 1 dB |

The model's bypass parameters at each corner are in the section "Model".

Four rows are unmet and listed with their reasons in `signoff/pending`:

- S21 at the slow corners and S11 at ss_cold. The board match is fixed, so the path must give the pad about 4 mS of conductance, which it pays for in series resistance, and the switches' on-resistance rises at the slow corners. Every recorded attempt that lifts S21 raises S11 by more (`make bypass-match-attempts`, the note "Bypass: gain and match against the plan's budget").
- The highest device voltage at the fast corners. M1, cut off with its gate at vss, has its drain held at the 1.98 V supply, which carries the rails' ripple, and M0's gate swing pulls mid below vss. Devices across the rails reach the same level whatever M1 does: at ff_cold the test pin's ESD PMOS reaches 2.046 V in the same run, as it does in normal mode.
- The model's bypass IIP3 at ff_cold (8.50 dBm) and its check miss there (0.32). Three attempts on the path at tt are recorded (`make bypass-iip3-attempts`).

### Use by the AGC

Step into bypass when the input would compress the mixer behind the normal-mode gain of about 13 dB. The normal-mode IIP3 is -3.7 dBm at worst, so a threshold near -20 dBm of available input leaves margin on the LNA's side, and in bypass the gain holds within 0.21 dB up to 0 dBm. The threshold also depends on the mixer, which this datasheet does not cover. A return threshold some dB below the entry threshold keeps the loop from toggling on the 23 dB step. The gain settles within 100 ns of either edge, well within a BLE preamble of 8 us, so the AGC can measure the new level in the same preamble. In bypass the noise figure is 4 to 9 dB, which costs little at the input levels where bypass is used. Normal mode needs nothing reset after bypass: M0's bias was held throughout, and the test modes are independent of the pin.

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

The mode changes at the load edge and holds until the next load or reset. A macro that powers up without a reset still amplifies, because the RF path does not depend on the mode. The bypass pin does not pass through the mode register, so the test modes work in either state of bypass and a test word leaves bypass as it is. In the testmode bench the test pin is within 50 mV of the selected source 250 ns after the load edge at every corner.

The controller is synthesised, placed and routed to sky130_fd_sc_hd by the stock OpenROAD flow (`make flow`), on a 60 um by 60 um block. Its figures below are from the same `make characteristics` run.

| Figure | Value | Conditions |
|---|---|---|
| Self-checking bench | 0 failed checks | literal bit sequences for every mode, a bad key, a reset in mid-word, a load without a reset, and bypass toggled around test_clk's edges in every mode |
| Reset test | 0 unknown outputs | 256 copies, with test_clk, test_data and test_load each held at 0, 1, x or z, test_rst_n unknown or floating before it is pulled low, and bypass low or high |
| Routing violations | 0 | after detailed routing |
| Setup slack | 0.515 ns | 20 ns test_clk and 2 ns from bypass to sel_bypass and sel_bypass_n, 5% derate, worst of ss -40 C 1.60 V and ff -40 C 1.95 V |
| Hold slack | 0.297 ns | the same |

## ESD protection

Each bonded signal pin has a dual-diode pad, the drain junctions of an off NMOS to vss and an off PMOS to vdd, 48 um each in six ballasted fingers. The supply has two clamps. The grounded-gate NMOS clamp (200 um) is the one the specification judges on capacitance and leakage. The RC-triggered clamp beside it carries a discharge, because the PDK's models give the grounded-gate clamp no snapback. Its timer (650 kohm into 1.8 pF, 1.17 us at tt and 0.89 to 1.50 us over the corners) holds a 2400 um NMOS on for the whole decay of a discharge, and three inverters drive its gate.

| Pin | Protection in the macro |
|---|---|
| rf_in, rf_out, iref, test_pin | dual-diode pad, to vdd and to vss |
| vdd, vss | RC-triggered clamp and grounded-gate clamp |
| src | none, its bonds end on the package ground with the vss bonds |
| test_clk, test_data, test_load, test_rst_n | none, they must enter through the chip's digital pad cells, whose own protection serves them |

The hbm benches zap the unpowered macro in its package with the JS-001 human-body network (100 pF charged to 2 kV, 1.5 kohm and 7.5 uH), over a 1 us window. The zapped pin takes the network, the named pin is grounded and every other pin floats. The table gives the worst of the five corners for each zap, from the run of `make characteristics` (`doc/runs/characteristics_hbm.txt`). The highest other gate oxide is over every MOS but M0 and the pad devices, and includes the reference and its replica on iref, the bypass switches and cut-off devices, the mux and detector devices, and both clamps. The pad voltage is the zapped pin's die pad against the grounded pin's at the peak current, and the record gives every pad's voltage at that instant.

| Zap | M0 gate to source | Highest other gate oxide | vdd to vss | Pad at peak current | Peak current |
|---|---|---|---|---|---|
| rf_in_pos_vss | 60.88 V | 47.3 V | 2.34 V | 60.9 V | 1.19 A |
| rf_in_neg_vss | 90.07 V | 29.8 V | 0.32 V | 90.1 V | 1.18 A |
| rf_in_pos_vdd | 58.38 V | 50.0 V | 0.68 V | 58.9 V | 1.19 A |
| rf_in_neg_vdd | 89.95 V | 29.4 V | 2.37 V | 92.0 V | 1.18 A |
| rf_out_pos_vss | 2.59 V | 54.9 V | 2.34 V | 60.6 V | 1.19 A |
| rf_out_neg_vss | 0.53 V | 53.0 V | 0.77 V | 89.6 V | 1.18 A |
| rf_out_pos_vdd | 0.55 V | 54.7 V | 0.62 V | 58.7 V | 1.19 A |
| rf_out_neg_vdd | 2.26 V | 46.3 V | 2.37 V | 91.5 V | 1.18 A |
| test_pos_vss | 2.58 V | 28.3 V | 2.38 V | 28.3 V | 1.21 A |
| test_neg_vss | 0.51 V | 12.2 V | 0.68 V | 12.6 V | 1.22 A |
| test_pos_vdd | 0.89 V | 27.0 V | 0.49 V | 27.4 V | 1.21 A |
| test_neg_vdd | 0.51 V | 14.7 V | 2.37 V | 14.7 V | 1.22 A |
| iref_pos_vss | 2.65 V | 52.0 V | 2.38 V | 52.0 V | 1.20 A |
| iref_neg_vss | 0.54 V | 88.7 V | 0.10 V | 88.7 V | 1.18 A |
| iref_pos_vdd | 0.75 V | 49.6 V | 0.60 V | 50.2 V | 1.20 A |
| iref_neg_vdd | 0.53 V | 88.5 V | 2.38 V | 90.5 V | 1.18 A |
| vdd_pos_vss | 0.27 V | 2.4 V | 2.38 V | 2.1 V | 1.23 A |
| vdd_neg_vss | 1.15 V | 2.4 V | 2.44 V | 2.4 V | 1.23 A |
| rf_in_pos_rf_out | 58.22 V | 44.7 V | 2.30 V | 144.8 V | 1.14 A |
| rf_in_neg_rf_out | 87.20 V | 50.4 V | 2.32 V | 145.3 V | 1.14 A |

M0's gate follows rf_in, so it sees the rf_in pad's own drop, 47 ohm up to vdd and 84 ohm down to vss by the working of the note "Series resistance of the ESD diodes". The other pins' zaps keep it below 2.7 V, because the RC-triggered clamp holds vdd to 2.44 V or less. No gate-oxide breakdown figure for the PDK's 1.8 V devices was found in its documentation, so the gate figures carry no limit.

The bypass path's series switches set the other-oxide figure of the RF pins' zaps: 54.9 V in the rf_out zaps and 50.0 V in the rf_in zaps, where before the bypass every gate but M0's stayed at 4.1 V or less. The path's DC blocks carry the pad's edge onto the switches' far ends, which only the switches' own junctions hold (the note "Bypass: the path's DC blocks carry the zaps onto the switches"). A junction diode from each path node to vdd is the fix that note proposes; it is not in this design.

The clamps' leakage, the power-up figures and the vdd row are in the table of electrical characteristics. The limit on vdd is the grounded-gate clamp's drain breakdown in the PDK's nfet_01v8 model (bvs of 11.7 V) less 20%, so that the RC-triggered clamp carries the whole discharge.

## Model

`model/kagrel_lna.va` is a 50 ohm two-port for system simulation, compiled with OpenVAF. Its output into a matched load is a1·v + a3·v³ of the input voltage v, and a white noise current at the input gives the fitted noise figure against a 50 ohm source at 290 K. The parameter bypass selects the gain-step mode, which has a1, a3 and nf_db of its own.

| Parameter | Meaning | Unit |
|---|---|---|
| a1 | small-signal voltage gain into 50 ohm, normal mode | V/V |
| a3 | third-order coefficient, normal mode | 1/V² |
| nf_db | noise figure at 290 K, normal mode | dB |
| bypass | 0 for normal mode, 1 for the gain-step bypass | |
| a1_bypass, a3_bypass, nf_db_bypass | the same three in bypass | V/V, 1/V², dB |
| r_port | port resistance, 50 by default | ohm |

The model bench (`signoff sim signoff/kagrel.toml model`) fits the model at each corner. Single-tone transistor transients of the whole macro at -35 and -25 dBm give the complex first- and third-order gains from amplitude and phase, and a1 and a3 follow from their magnitudes, with a3 negative when G3 lies more than 90 degrees from G1. A run at -30 dBm checks the fit. The noise figure is the transistors' .noise figure at 2.44 GHz. The fitted values from the same run are below (`doc/runs/characteristics_model.txt`).

| Corner | a1 (V/V) | a3 (1/V²) | G3 from G1 | nf_db | M0 current | Transistor gain at 2.44 GHz | Model gain at 2.44 GHz | IIP3 |
|---|---|---|---|---|---|---|---|---|
| tt | 4.749 | -117.4 | 168.9 deg | 2.17 dB | 4.60 mA | 13.54 dB | 13.53 dB | -2.67 dBm |
| ss_hot | 4.320 | -101.2 | 174.6 deg | 2.67 dB | 4.53 mA | 12.72 dB | 12.71 dB | -2.43 dBm |
| ss_cold | 4.745 | -88.65 | 164.7 deg | 1.72 dB | 4.53 mA | 13.54 dB | 13.53 dB | -1.45 dBm |
| ff_cold | 5.108 | -125.4 | 165.5 deg | 1.66 dB | 4.70 mA | 14.18 dB | 14.16 dB | -2.64 dBm |
| ff_hot | 4.701 | -145.6 | 173.9 deg | 2.55 dB | 4.68 mA | 13.46 dB | 13.44 dB | -3.65 dBm |

At -30 dBm the fit misses the transistors' gain by 0.01 to 0.06 of the third-order term there, against the bench's tolerance of 0.3. The two-tone run drives the model 30 dB below its fitted IIP3 and reads the third-order products at 2.437 and 2.443 GHz from its spectrum.

In bypass the third-order term at -35 and -25 dBm lies below the fit's own error, so the same bench, run in its bypass mode (`signoff sim signoff/kagrel.toml model_bypass`, the same command with the mode named), fits the bypass parameters from single-tone runs of the whole macro in bypass at -15 and -5 dBm and checks them at -10 dBm. The two modes run as two benches, so that a fault aimed at a normal-mode row runs the normal fit alone. nf_db_bypass is the transistors' .noise figure in bypass. The two-tone run in bypass drives the model about 30 dB below its fitted bypass IIP3.

| Corner | a1_bypass (V/V) | a3_bypass (1/V²) | G3 from G1 | Check miss at -10 dBm | nf_db_bypass | Transistor gain | Model gain | Bypass IIP3 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3439 | 0.4126 | 77.8 deg | 0.19 | 6.38 dB | -9.26 dB | -9.27 dB | 10.50 dBm |
| ss_hot | 0.2778 | -0.2173 | 92.7 deg | 0.14 | 9.07 dB | -11.12 dB | -11.13 dB | 12.33 dBm |
| ss_cold | 0.3075 | 0.4069 | 79.0 deg | 0.21 | 6.27 dB | -10.22 dB | -10.24 dB | 10.07 dBm |
| ff_cold | 0.4127 | 0.7847 | 70.1 deg | 0.32 | 3.99 dB | -7.68 dB | -7.69 dB | 8.50 dBm |
| ff_hot | 0.3607 | 0.4384 | 81.7 deg | 0.18 | 6.93 dB | -8.86 dB | -8.86 dB | 10.44 dBm |

The bypass IIP3 row (at least +10 dBm) misses at ff_cold and the bypass check row (at most 0.3) at ff_cold; both are listed as unmet in `signoff/pending`. In bypass G3 lies within 90 degrees of G1 at four corners, so a3_bypass is positive there: the path expands slightly before it compresses. `make model-reltol` reruns the fit at tt with the tone decks at reltol 1e-3 and 1e-4 (`doc/runs/model_bypass_reltol.txt`).

## Layout

The core is drawn in Magic from the kit's device generators and measures 197.2 um by 273.0 um (53,829 um² bounding box), of which the bypass path, the drain hold and their bias resistors take the top 41.2 um. It passes the KLayout and Magic DRC decks with no errors and matches its schematic in LVS (`signoff run signoff/kagrel_core.toml` of `make test`, 2026-12-25). M0 and M1 share their middle diffusion in one row of 180 fingers, the bias reference sits beside M0 in M0's finger geometry with a dummy at each end, and a substrate-tap ring encloses them. The replica of M1 sits in a ring of its own above the reference. The ESD pads sit at the left (rf_in) and right (rf_out) edges, the iref pad on the rails beside the rf_in pad, and both supply clamps in a band under the rails. The drain hold's capacitors lie over M1, the output DC blocks over them, and the switch tee with its path resistors in one p-tap ring beside them; the input DC block sits over the rf_in pad (the note "Layout of the gain-step bypass"). The detector, test mux, test-pin pad and controller are not drawn yet.

![Layout of kagrel_core](kagrel_core_layout.png)

## Caveats

- The noise figure excludes ESD substrate coupling, which the extraction does not model.
- M0's gate resistance (1.72 ohm for 90 fingers of 3 um fed from both ends) is missing from the PDK's device model and from a capacitance-only extraction. It is carried as a resistor in the bench fixture ahead of the gate, computed from the poly sheet resistance and contact resistance of the drawn fingers. In the drawing each finger is contacted at one end and reaches the other end's contact through the poly bar that joins the fingers, which the 1.72 ohm does not count. In the fixture it also carries Cex's current, which overstates its noise. Its share of the noise figure is 0.28 dB at tt on the schematic core (`make gate-noise`).
- The sizing script centres the match with M0 and M1 as single nf = 90 devices. The extraction splits them into fingers, which the PDK's models give about 8% less gm, so the S11 dip sits near 2.40 GHz at tt rather than at 2.44 GHz.
- IIP3 comes from the model, fitted to transistor runs at each corner, not from a two-tone transistor run.
- At -10 dBm and a 1.98 V supply, the devices on the test pin and across the rails see up to 2.052 V, because the rails carry RF ripple on top of the supply. The highest device voltage row is unmet at the fast corners for that reason, in normal mode and in bypass.
- The bypass path misses its S21 row at the slow corners and its S11 row at ss_cold, and the bypass IIP3 from the model misses +10 dBm at ff_cold (the section "Bypass mode").
- The PDK's nfet_01v8 has no parasitic bipolar, so the grounded-gate clamp never snaps back in simulation, and its share of a positive zap is not simulated. The RC-triggered clamp carries the discharge in every run.
- The ESD diodes' series resistance is worked from the drawn geometry with the PDK's well sheet figures (the note "Series resistance of the ESD diodes"). It replaces the models' own fixed body network in the ESD devices only, and it leaves out conductivity modulation and the PMOS's vertical bipolar, so the pad voltages are an upper bound. The mux and detector devices on the pins keep the models' network.
- No gate-oxide breakdown figure of the PDK's 1.8 V devices was found, so the HBM gate figures are printed without a limit. At 2 kV the rf_in pad's own drop reaches M0's gate (90 V at worst by the working above), and a pad that holds it within a few volts needs about twice the pad capacitance that the input match absorbs today. The bypass path's DC blocks carry the RF pins' zaps onto its series switches (55 V at worst), until junction diodes to vdd hold the path's nodes.
- The fixture couples only the bonds of one net, so its figures leave out the gate bond's coupling to the other bonds, which moves S11 and K with the bond order.
