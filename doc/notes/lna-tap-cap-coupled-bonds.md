# LNA: Rollett K with the coupled supply bonds

The tap capacitor C2 runs from rf_out to vss. Its current returns to the board through the vss bonds, so C2, the output bond and the vss pair form a series loop that resonates a little above the band. The sizing script holds C2 at a fixed value (`tap_cap` in params.txt) and solves Ld, Rd and C1 around it.

## Symptom

After the resize for the replica bias, the coupled bonds and the new wiring, with C2 still at 0.45 pF, the extracted core gave Rollett K of 0.46 at ss_cold, with its dip at 4.7 GHz, and 1.04 at tt (`signoff sim signoff/kagrel.toml sparam --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`). Both ports are close to lossless there (S11 0.97, S22 0.96).

## Cause

The coupled vss pair is 0.74 nH against 0.5 nH before, which pulls the C2 loop down towards 4.7 GHz, where the cascode gate also rings against the vss bonds. Copies of the ss_cold deck pinned it down:

| Change in the copy | K at ss_cold |
|---|---|
| as drawn | 0.46 |
| supply pairs uncoupled (k 0.001) | 1.56 |
| C2 at 12 um (0.30 pF) | 1.13 |
| XRDAMP at l = 4.5 (about 700 ohm) | 0.68, with S21 0.5 dB lower |
| cascode fed from vdd, as before the replica | 0.24 |

## Fix

C2 is now 0.25 pF (`tap_cap`), and the script re-solved the tank around it (C1 0.671 pF, Rd 727 ohm, Ld 4.204 nH). The extracted core then gives K of 1.32 or more at every corner (1.38 at ss_cold) with S21 unchanged within 0.02 dB. A heavier cascode damping was the other way out, but it costs gain and S11 at every corner.

## Again with the bypass cell

The bypass cell's drawing puts the bottom plates of the output DC blocks (72 fF) on the tap and the drain hold's plates on hold_mid, which the schematic's MIMs do not carry. On the extraction with C2 at 0.25 pF, K fell to 0.85 at tt and 0.45 at ss_cold near 4.5 to 5 GHz. C2 at 0.15 pF, with the tank re-solved, gave 0.886 at ss_cold at 4.73 GHz on the drawing with 30 um switches (`signoff sim signoff/kagrel.toml sparam --samples 0`, this issue's run). In copies of that ss_cold deck, C2 at 7 um gave 1.22 and at 6 um 1.37, and a 25 ohm resistor in series with C2 also gave 1.37.

C2 is now 0.075 pF (`tap_cap`), with the tank re-solved around it (C1 0.652 pF, Rd 822 ohm, Ld 3.893 nH). The extracted core then gives K of 1.31 or more at every corner (1.37 at ss_cold), with S21 of 12.38 dB or more.

The smaller C2 costs the S11 stretch goal at the slow corners: on the extracted core S11 is -10.48 dB at ss_hot and ss_cold against the goal's -12 dB, where it was -12.46 dB with C2 at 0.25 pF before the bypass cell (`make characteristics` of 2026-12-25 and of 2026-12-24). The locked S11 row (-8 dB) holds at every corner, and the stretch row gates nothing.
