# Detector: filter corner at the test pin

The detector is an NMOS source follower whose gate is AC-coupled to the LNA drain and whose source is held at RF ground by a 1 pF MIM capacitor. In detector mode its source drives the test pin through the mux's detector gate, so the pin's 5 pF (pad, package, socket and meter) hangs on the same node. The filter corner is therefore set by the follower's output resistance against about 6 pF, in both directions.

## Symptom

The detector_corner bench steps the tone from -30 to -20 dBm at 40 ns and back at 80 ns, and takes 0.35 over the 10 to 90% time at the pin. It refuses the previous cell (20 um follower on a tail of five times the reference) at tt and ss_hot, because the low level is still moving by 15.1 and 14.5 mV between its last two windows, against falls of 130 and 90 mV. Timed against those unsettled levels, the falls take 22.4 ns at tt and 24.1 ns at ss_hot and the rises 13.6 and 18.2 ns, so the corner is below 16 MHz even before the slow tail is counted. The cell's comment claimed 100 to 250 MHz.

## Cause

- The claim counted 1/gm against the 1 pF source capacitor alone and left out the pin.
- On a falling level the follower turns off and the pin discharges through the tail alone. The whole detector drew 0.05 mA at tt (power bench, detector mode less normal mode), so the falling step was slew-limited.
- On a rising level the gate swings several times n·Vt at -20 dBm, so the follower conducts only near the peaks of the tone. Its output resistance is then well above its small-signal 1/gm. This also means that more tail current helps less and less once the follower leaves moderate inversion, and it costs rise, because the device moves toward square law.

## Fix

- The tail is 60 fingers against the reference's 2 (30:1, was 5:1). Detector mode draws 0.26 mA more than normal mode at tt, against 0.05 mA before, and the power bench's worst mode goes from 8.81 to 9.19 mW at tt. Over the five corners the difference is 0.19 to 0.34 mA. Normal mode draws 4.845 mA at tt with either cell, so the detector still draws nothing while disabled.
- The follower is 19 um (was 20) and XCC is 9.6 um square (was 10), so that the drain's load is no larger than before with the detector on or off (an AC run of the cell alone at tt, outside the benches). The extra current raises the follower's gate capacitance when it is on.
- XRA and XRB are split 70 and 55 um (was 85 and 40). The total, and so the reference current, is unchanged. The larger share across XRB lifts the follower's gate, so the larger tail keeps its drain headroom. The pin sits at 0.284 V or more at -30 dBm over the corners and crossings below, and at 0.303 V at ss_hot against 0.318 V on the previous cell.
- The unused rf_out port is gone. The tap-sensing note records why the follower senses the drain.
- The resistors use the kit's fixed-width 0.35 um cells, which can be drawn.

Two buffered structures were tried in scratch decks and dropped. A PMOS follower after the detector puts the pin near 1 V, where both halves of the mux's detector gate are weak, and a PMOS follower needs a great deal of width for its gm. Two NMOS followers, the first with its gate at vdd, leave the output tail in triode at ss_cold.

## Results

Every figure is on the extracted core with the schematic detector and mux, from `signoff sim signoff/kagrel.toml detector_corner --corner C -j 2` and `signoff sim signoff/kagrel.toml detector --corner C -j 2` (the rise at nominal, and the worst of 16 mismatch samples). The crossings come from `signoff sim signoff/crossings/kagrel_crossings.toml detector_corner detector --corner C --samples 0 -j 2`.

| Corner | Rising | Falling | Corner | Rise, -30 to -20 dBm | Worst mismatch sample |
|---|---|---|---|---|---|
| tt | 6.97 ns | 6.49 ns | 50.2 MHz | 107.1 mV | 101.4 mV |
| ss_hot | 8.86 ns | 8.60 ns | 39.5 MHz | 84.6 mV | 80.0 mV |
| ss_cold | 7.66 ns | 7.56 ns | 45.7 MHz | 104.1 mV | 97.9 mV |
| ff_cold | 5.11 ns | 4.78 ns | 68.5 MHz | 145.5 mV | 140.0 mV |
| ff_hot | 6.45 ns | 5.63 ns | 54.3 MHz | 110.6 mV | 105.6 mV |
| ff_hot_low_supply | 7.68 ns | 7.09 ns | 45.6 MHz | 102.0 mV | |
| ss_low_rc_cold | 6.93 ns | 6.24 ns | 50.5 MHz | 108.2 mV | |
| ss_low_rc_hot | 7.97 ns | 7.12 ns | 43.9 MHz | 88.6 mV | |
| ff_high_rc_cold | 5.52 ns | 5.77 ns | 60.6 MHz | 138.1 mV | |
| ff_high_rc_hot | 6.98 ns | 6.83 ns | 50.2 MHz | 104.6 mV | |

The rise at ss_hot fell from 105.6 mV on the previous cell to 84.6 mV (and from 134.8 to 107.1 mV at tt), which is the price of the larger tail. The rising step is now the slower one everywhere except ff_high_rc_cold.

S21, S11 and Rollett K (`signoff sim signoff/kagrel.toml sparam --corner tt,ff_cold --samples 0 -j 2`) moved by no more than 0.04 dB and 0.0002:

| Corner | S21, before and after | S11, before and after | K, before and after |
|---|---|---|---|
| tt | 13.802, 13.803 dB | -17.125, -17.132 dB | 1.5365, 1.5363 |
| ff_cold | 14.839, 14.839 dB | -19.754, -19.723 dB | 1.4510, 1.4509 |

## Comments that were wrong

- "1 pF grounds the source at 2.44 GHz and puts the corner at 100 to 250 MHz with 1/gm" left out the pin's 5 pF.
- "A grounded-bulk follower gives only 1/n of the gate-referred rectified voltage" read as if the follower were no longer one. It still has its bulk at vss, and sensing the drain is what makes up for the 1/n.
- "20 um at 30 to 55 uA keeps the device in moderate inversion" and "200 fF is ten times the follower's gate load, so the drain sees about 25 fF" no longer describe the cell, and were not from a bench run.
