# Bypass: gain and match against the plan's budget

The plan budgets -6 dB of bypass S21 from a 100 to 150 ohm path into 50 ohm. On the extracted core the drawn path gives -9.59 dB at tt and -11.47 dB at ss_hot, and S11 of -8.63 dB at tt and -7.59 dB at ss_cold. The S21 row (-10 dB or more) misses at ss_hot and ss_cold and the S11 row (-8 dB or less) at ss_cold. Both stand in `signoff/pending`.

## Symptom

The first drawing, with two 80 um series switches, 17 um input block and 0.8 um path resistors, met both rows on the schematic with a few tenths of a dB at the slow corners. On its extraction (`signoff sim signoff/kagrel.toml bypass --samples 0`, this issue's run before the switch was resized) S21 was -10.14 dB at tt and -11.87 dB at ss_hot, and S11 was -7.12 dB at tt and -5.80 dB at ss_cold.

## Cause

We read the admittance at the pad from S11 through the board network, and the power flow through the path with AC runs of copies of the extracted tt deck.

- The board match wants the chip to present about 4.5 + j16.6 mS at the pad at 2.44 GHz. Without the path the chip presents 0.61 + j14.4 mS in bypass (about 940 fF), so the path must add about 3.9 mS and little susceptance.
- With the drain held, C1 returns to AC ground, and the tap shows 31 - j22 ohm toward the load. A path that gives the pad about 4 mS into that tap is near 190 ohm in series. In the 80 um drawing a quarter of the power entering the path reached the tap.
- The 80 um switches put their junction and wiring capacitance on path_in and the tee, which reaches the pad through the input block. In a copy of the extracted tt deck with 4 of each switch's 16 fingers kept (edited by hand, outside any make target), the pad's capacitance fell from 1253 to 1126 fF and S11 from -6.92 to -11.72 dB, with the path resistors at 0.6 um in both.

## Fix

The series switches are 30 um (six fingers of 5 um), the input block is 17 by 31 um (the same 527 um2 as a 23 um square, narrow enough to stay clear of the iref strap), and the path resistors are 0.6 um. The smaller switches carry less capacitance, so S11 at tt went from -7.12 to -8.63 dB and S21 from -10.14 to -9.59 dB.

## What stays out of reach

`make bypass-match-attempts` (`doc/runs/bypass_match_attempts.txt`) reruns the bypass bench at every corner on copies of the extracted netlist, each with one edit of the path:

| Attempt | S21 at ss_hot | S21 at tt | S11 at ss_cold | S11 at tt |
|---|---|---|---|---|
| as drawn | -11.47 dB | -9.59 dB | -7.59 dB | -8.63 dB |
| path resistors 1.5 um | -12.11 dB | -10.18 dB | -8.36 dB | -9.69 dB |
| input block 17 by 40 um | -11.35 dB | -9.47 dB | -7.61 dB | -8.51 dB |
| switches of four fingers | -12.29 dB | -10.19 dB | -9.09 dB | -10.42 dB |
| switches of twelve fingers | -10.86 dB | -9.19 dB | -5.74 dB | -6.59 dB |

Every edit that lifts S21 raises S11 by more, and the slow corners lose another 1 to 2 dB of S21 against tt, through the switches' on-resistance and the tap's capacitance. Meeting both rows at every corner needs about 3 dB more of S21 at a given S11 than this path gives. A path that did not pay for the pad's conductance in series resistance, or a tap with less capacitance in bypass, would be a change of the plan's topology, so the rows stay as unmet with these figures.
