# Package: coupling of the bond pairs

M0's source, vdd and vss each leave the die on two bonds. The two bonds of a pair land on neighbouring pads and run side by side at the pad pitch, so each carries part of its neighbour's flux. We take the pitch as 75 um (`bond_pitch` in params.txt), the width of the kit's analog pad cell, and model each pair as two equal parallel straight filaments. Their mutual inductance is Grover's formula from "Inductance Calculations: Working Formulas and Tables", in the section on parallel filaments of equal length:

M = (mu0 l / 2 pi) (ln(l/d + sqrt(1 + l²/d²)) - sqrt(1 + d²/l²) + d/l)

k is M over one bond's own inductance at the fixture's 1 nH/mm. Two equal bonds carrying equal currents then act as (L + M)/2, and in general n bonds act as the sum of every L and M over n².

| Pair | Length | k | Inductance of the pair |
|---|---|---|---|
| LS1, LS2 (src) | 0.711 mm | 0.409 | 0.501 nH |
| LVDD1, LVDD2 | 1.0 mm | 0.471 | 0.736 nH |
| LVSS1, LVSS2 | 1.0 mm | 0.471 | 0.736 nH |

The figures are printed by the sizing script (`source_bond_k`, `supply_bond_k`, `ls`, `supply_inductance`) from `tclsh sizing/kagrel_sizing.tcl sizing/params.txt tt=... ss_hot=... ff_cold=...` on the operating points of `make sizing`.

## Symptom

The fixture gave the three pairs no mutual inductance, and the script took each pair as L/2. On the schematic with the old values, putting the coupling into the fixture took S21 at ss_hot from 13.65 to 12.18 dB and S11 from -14.81 to -14.50 dB (copies of the ss_hot deck of `signoff sim signoff/kagrel.toml sparam --corner ss_hot --schematic --samples 0`, run in ngspice with the K values at 0 and at the script's values). The extracted core in the coupled fixture, still with the old values, gives core_s21 of 12.36 dB at tt and 11.47 dB at ss_hot, with S11 of -16.0 and -13.9 dB (`signoff sim signoff/kagrel_core.toml core --corner tt,ss_hot -j 2 --samples 0`).

## Cause

With k of 0.41 the source pair is 41% more inductive than L/2, so gm·Ls/(Cgs+Cex) rises well above the 50 ohm that the match was solved for, and the degeneration takes gain. The coupled supply pairs add about 0.24 nH under the tank and the decoupling.

## Fix

- The fixture couples each pair with a K statement (KSRC, KVDD, KVSS). The values are typed from the script's printed k. KSRC must be retyped with lbond_src, because M grows faster with length than L does.
- The script's source and supply bonds are the coupled sets. Each bond keeps its own loss at Q 30, as in the fixture, so the coupling moves only the reactance.
- The script solves the source bond length for the needed Ls by bisection, with the mutual term at each trial length. The shortest set the window allows is now three coupled bonds of 0.5 mm (0.270 nH), which gives the Ls refusal its new figure and the search window an intermediate_min of 7.2 ohm.
- The ngspice check in `tests/test_sizing_ngspice.py` puts the script's printed k on the fixture's three K lines. With the source k set to 0 instead, its S11 reads -16.1 dB against the script's -169 dB, so the check holds the coupling.
- `tests/cases/sizing_bond_coupling.tcl` holds M, k, the pair and triple inductances and the solved length to hand-worked values. `tests/cases/sizing_source_bonds.tcl` and `tests/cases/sizing_short_ls.txt` were reworked for the coupled bonds.

## Result

Printed values that moved, with the wiring already stamped first (see the note on the wiring in the held network). Both columns run the same three operating points. Lg stays 0, the intermediate resistance 50 ohm, the source bonds two, and S21 at tt 14.00 dB.

| Printed value | Uncoupled | Coupled |
|---|---|---|
| cex | 0.2912 pF | 0.2983 pF |
| ls | 0.4947 nH | 0.5011 nH |
| source_bond_length | 0.989 mm | 0.711 mm |
| lm | 4.284 nH | 4.150 nH |
| cm | 1.914 pF | 1.992 pF |
| ld | 4.169 nH | 4.141 nH |
| rd | 531.9 ohm | 601.8 ohm |
| c1 | 0.826 pF | 0.754 pF |
| nf_db | 2.082 dB | 2.105 dB |
| s11_ss_hot_band_max_db | -16.08 dB | -16.06 dB |
| s21_ss_hot_band_min_db | 12.82 dB | 12.84 dB |
| s11_ff_cold_band_max_db | -16.24 dB | -16.19 dB |
| s21_ff_cold_band_min_db | 14.76 dB | 14.75 dB |

On the schematic, from copies of the decks of `signoff sim signoff/kagrel.toml sparam --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --schematic --samples 0` run in ngspice. The first column sets every k to 0, the second is the bench as written, with the coupling and the old values, and the third types the coupled values into the copies (Cex 12.06 um square, Rd l = 4.02 um, C1 19.27 um square, Cm 1.992 pF, Lm 4.150 nH, lbond_src 0.7112 nH, Ld 4.141 nH). The schematic core has none of the extracted wiring that the script sizes with, so the columns compare with each other and not with the signed-off figures.

| Corner | S21, uncoupled | S21, coupled, old values | S21, coupled, resized | S11, same three | K min, same three |
|---|---|---|---|---|---|
| tt | 14.39 dB | 12.81 dB | 14.36 dB | -11.33, -11.12, -10.79 dB | 1.62, 1.74, 1.37 |
| ss_hot | 13.65 dB | 12.18 dB | 13.67 dB | -14.81, -14.50, -13.95 dB | 1.74, 1.86, 1.45 |
| ss_cold | 14.26 dB | 12.66 dB | 14.25 dB | -14.83, -13.08, -14.12 dB | 1.75, 1.85, 1.47 |
| ff_cold | 15.03 dB | 13.25 dB | 15.01 dB | -9.22, -8.75, -8.94 dB | 1.53, 1.64, 1.32 |
| ff_hot | 14.26 dB | 12.71 dB | 14.27 dB | -8.80, -9.30, -8.31 dB | 1.52, 1.66, 1.29 |

The resized values bring S21 back to within 0.03 dB of the uncoupled figures at every corner.

## Open points

- Rollett K falls by about 0.25 with the resized values on the schematic. We have not yet found at which frequency, or whether the extracted core shows the same.
- The fixture couples only the bonds of one net, so its figures leave out the gate bond's coupling to the other bonds, which moves S11 and K with the bond order. The datasheet's section "External parts" prescribes the order.
- The equal-current sum is exact for two bonds. With three, the middle bond carries a little less current than the outer two, and the fixture would need a third source bond and its K lines.
