# Kagrel

Kagrel is a 2.44 GHz low-noise amplifier hard macro on SKY130 for a BLE and 802.15.4 receiver. The input is an inductively degenerated cascode whose match is designed together with its pad, ESD diodes and gate bondwire. A MIM capacitor across M0's gate and source (Cex) lowers the gate Q, so the real input term gm·Ls/(Cgs+Cex) sits at an intermediate 40 ohm and the pad capacitance, the gate bond and an off-chip L-match bring it to 50 ohm. A squaring detector and a transmission-gate mux let a tester read the RF level, or the bias, at DC on one analog pin.

```
 board               package              macro
 port1 --Cdc--+--Lm--+--gate bond--pad--+-- rf_in [esd_pad]
              Cm                         | (trace, Lg = 0)
             gnd        iref --[bias]--Rb+-- gate --[M0]--[M1]-- drain --+-- Ld, Rd -- vdd
                               | vb      Cex      |                       C1
                               |                 src                      +-- rf_out [esd_pad] --pad--bond--Cdc-- port2
                               |                 2 source bonds           C2     (tap held at vdd/2)
                               |                 to package ground        vss
                               +---------> [testmux] <------ det_out ---- [detector] <-- drain
                                             |    ^ sel_bias sel_det det_en
                    tester --pad-- test_pin [esd_pad]
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no layout yet), taken from `signoff run signoff/kagrel.toml` on 2026-12-23. Worst means the worst of the five corners. Mismatch is 16 fixed-seed samples at tt.

| Row | Limit | tt | Worst (corner) | Mismatch worst |
|---|---|---|---|---|
| S21, 2.40 to 2.48 GHz | at least 10 dB | 14.40 dB | 13.35 dB (ss_hot) | 14.17 dB |
| Noise figure at 2.44 GHz | at most 4.5 dB | 1.61 dB | 2.15 dB (ss_hot) | 1.64 dB |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -17.9 dB | -14.8 dB (ss_hot) | |
| Rollett K, 0.1 to 10 GHz | above 1 | 1.74 | 1.48 (ff_cold) | |
| Detector rise, -30 to -20 dBm | at least 20 mV | 145 mV | 114 mV (ss_hot) | 140 mV |
| Supply power, worst mode | at most 15 mW | 8.83 mW | | |
| Transient gain of the whole macro, -30 dBm | at least 10 dB | 14.57 dB | 13.55 dB (ss_hot) | |
| ESD pad capacitance at 0.8 V | at least 90 fF | 121 fF | 104 fF (ff_cold) | |
| IIP3, model | at least -10 dBm | not built yet | | |
| Model gain against transistors | within 1 dB | not built yet | | |

The stretch rows (S11 of -12 dB and NF of 3.5 dB at every corner) are met on the schematic. The open items, with their reasons, are listed in `signoff/pending`.

The noise figure leaves out ESD substrate coupling, which extraction does not model. M0's gate resistance (1.72 ohm for 90 fingers of 3 um contacted at both ends) is in the schematic as a plain resistor, because the kit's models leave it out.

## Commands

```
make          # sizing script, then every bench at tt with its figures
make test     # pytest, then signoff run on each configuration in signoff/
```

`make sweeps` reruns the two recorded sweeps (`doc/runs/`). `.ci/run` installs what it needs and calls `make test`.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, tclsh and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the two levels `kagrel_core` and `kagrel_top` |
| `package/` | the bench fixture: board match, bonds, spirals, supply, bench current and test-pin load |
| `benches/` | plain ngspice testbenches, and the recorded sweeps in `benches/sweeps/` |
| `sizing/` | the Tcl sizing script, its inputs and the operating-point decks it reads |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest for the sizing script, its cases and the planted faults |
| `doc/` | the design review table, design notes and recorded sweep results |
