# Sizing: centring the LNA at 2.44 GHz

The sizing script solves the input match and the drain tank on a linear network of the LNA, and its printed values are typed into kagrel_lna and the package fixture. The network must hold every part that the sparam bench holds near the RF path, or the bench lands off the centre that the script solved for.

## Symptom

With the values of the first landing, the sparam bench at tt put the S11 dip at 2.41 GHz and the S21 peak at 2.315 GHz (14.67 dB), so the 2.48 GHz edge carried the worst S21 (14.23 dB) where the script had printed 15.0 dB. At ss_hot the S11 dip sat at 2.30 GHz.

## Cause

We drove 1 A into single nodes of a copy of the sparam deck that signoff wrote at tt, with both ports as 50 ohm resistors, and compared the admittance with the script's own network.

| Node, case | Bench | Script before |
|---|---|---|
| drain, everything in place | 9.68 mS, +60.8 fF | 8.89 mS, -4.1 fF |
| drain, ideal vdd and vss | 8.95 mS, +25.6 fF | |
| drain, ideal rails, detector coupling removed | 8.93 mS, +6.3 fF | |
| rf_in toward the chip, as drawn | 15.25 - j59.84 ohm | 16.16 - j62.03 ohm |
| rf_in, ideal rails, detector coupling removed | 16.17 - j62.00 ohm | |

The script lacked three things:

- The supply. The tank's Ld, Rd and the tap bias return on vdd, and C2, the wire loads and the bodies on vss. Each rail has two 1 nH bonds, with the 21.8 pF decoupling and the 7 ohm snubber between them, so the script's rails alone put vdd at 0.38 + j3.15 ohm above ground at 2.44 GHz. In series with Ld this adds about 4% of inductance, and it also moves the input by about 2 ohm of reactance through M0's body and the rf_in ESD junctions.
- The detector. Its coupling capacitor loads the drain with about 24 fF.
- The ESD junctions at their own bias and rails. The script scaled one typed capacitance at both pads.

With these parts in place, the script's network gave 14.63, 14.48 and 14.27 dB of S21 at 2.40, 2.44 and 2.48 GHz for the old values, against 14.54, 14.41 and 14.23 dB on the bench, and its S11 dip moved to 2.415 GHz.

## Fix

- The operating-point deck measures M0 and M1 as 4 x 4 Y-blocks with the body, the rf_in and tap ESD junctions to vss and to vdd apart, at their bias, and the detector's load at the drain. It is a bench of the models configuration, so every corner is the lock's, and it takes M0 and M1 from kagrel_lna. It also measures one MIM capacitor and one poly resistor, and the script scales the cell's own by them at ss_hot and ff_cold (1.129 and 1.164 at ss_hot, 0.879 and 0.839 at ff_cold).
- The script's network puts vdd and vss on their bonds, with the decoupling and the snubber between them, and returns every part to the rail that it returns to in the cell. The trace, the gate resistance and the gate node follow the fixture's order.
- C2 is given (0.45 pF) and Ld, Rd and C1 are solved for a 50 ohm output at 15 dB. A tank sized by three and a half times the drain capacitance found C2 of 0.92 pF, which rings with the output bond near 4.7 GHz. On the sparam deck with the estimated wire loads in place, that gave Rollett K of 0.57 at tt and 0.43 at ff_cold, both near 5 GHz.

The linear ngspice check now includes the fixture itself around a linear copy of the core, and agrees with the script within 0.02% of the gate port impedance and 0.001 dB of S21 and NF at tt.

## Result

Figures from `signoff sim signoff/kagrel.toml sparam --corner C -j 2 --samples 0` and `... noise ...` with the script's values typed in. The estimated wire loads had just been taken out of kagrel_lna for the drawn core, so the schematic bench ran without them. Peak and dip come from a 2.5 MHz sweep of a copy of the deck that signoff wrote.

| Corner | S21 in band, lowest (dB) | S11 in band, highest (dB) | K min | NF (dB) | S21 peak | S11 dip |
|---|---|---|---|---|---|---|
| tt | 14.90 | -18.97 | 1.77 | 1.75 | 2.397 GHz | 2.460 GHz |
| ss_hot | 14.04 | -22.22 | 1.99 | 2.23 | 2.377 GHz | 2.440 GHz |
| ff_cold | 15.79 | -17.16 | 1.59 | | 2.408 GHz | 2.467 GHz |

The same decks with kagrel_lna's estimated wire loads put back, which is the network that the script sizes:

| Corner | S21 in band, lowest (dB) | S11 in band, highest (dB) | K min | S21 peak | S11 dip |
|---|---|---|---|---|---|
| tt | 14.81 | -22.25 | 1.59 | 2.373 GHz | 2.438 GHz |
| ss_hot | 13.94 | -18.96 | 1.71 | 2.355 GHz | 2.420 GHz |
| ff_cold | 15.70 | -21.06 | 1.52 | 2.382 GHz | 2.442 GHz |

## Open points

- S21 cannot peak at 2.44 GHz with this tank. With the output matched, the drain's loaded Q is about 1.4 (the coil at Q 8, the cascode's 1.15 mS and the matched load), so the tank is nearly flat across the band. The inductively degenerated input falls as 1/f, and S21 falls by about 0.2 dB from 2.40 to 2.48 GHz at tt. The script prints both band edges.
- The script evaluates the corners at three frequencies only. With the wire loads in place it prints 13.98 dB and -19.6 dB for the lowest S21 and highest S11 in band at ss_hot, where the bench gives 13.94 dB and -18.96 dB, and 15.75 dB and -20.6 dB at ff_cold against 15.70 dB and -21.06 dB.
- The fixture's bond losses are series resistors at DC too, so M0's source sits 1.1 mV above ground and M0 draws 4.71 mA on the bench, against 4.79 mA in the operating-point deck.
- The extraction has since replaced the wire-load estimates in params.txt with the wiring between the cell's nets, and the values were retyped (see the note on Rollett K of the extracted core). On the extracted macro at tt the S11 dip sits at 2.42 GHz and S21 peaks near 2.36 GHz, from a 2.5 MHz sweep of a copy of the sparam deck that signoff wrote.
