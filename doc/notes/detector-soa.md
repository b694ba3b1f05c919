# Detector: device voltages at -10 dBm

The detector's follower XMDET has its gate AC-coupled to the LNA drain through XCC and biased through XRG. The bias network (XRA, XRB and the mirror XMREF) now runs in both modes and holds the follower's gate near 1.2 V. The detector is switched off by cutting the gate of the tail XMTAIL, and two fingers of the tail (XMKEEP) stay on so that det_out has a defined level while disabled.

## Symptom

The soa bench runs a -10 dBm tone at 2.44 GHz into the macro in normal and detector mode and prints the highest Vgs, Vgd or Vds magnitude of every MOS below the kagrel_top instance. On the landed design (extracted core, previous detector) it gives these figures. Every normal-mode figure is Vgd of XMDET, and the detector-mode figures come from devices across the rails.

| Corner | Highest, normal mode | Highest, detector mode |
|---|---|---|
| tt | 2.677 V | 1.827 V |
| ff_cold | 2.956 V | 2.012 V |
| ff_hot | 2.915 V | 2.011 V |

These are from `signoff sim signoff/kagrel.toml soa --corner tt,ff_cold,ff_hot --samples 0 -j 2` on a clean copy of the landed tree with the bench added. They agree with the 2.67, 2.95 and 2.91 V of the review of the drawn core.

## Cause

While disabled, XMOFF held the follower's bias node at vss, so dgate sat at 0 V and XCC carried the whole drain swing onto it. At ff_cold the drain swings about 1.1 V either side of vdd, so dgate went about 1 V below vss while XMDET's drain stayed on vdd. In detector mode the same swing rides on the 1.2 V bias, and XMDET stays within 1.52 V.

## Fix

- XMSW and XMOFF are gone. XRA goes straight to vdd, so gbias and dgate stay at their detector-mode level (1.19 V at tt) in both modes.
- The tail's gate (tail_gate) is passed from nref by XMPASS when det_en is high and held at vss by XMCUT when it is low. Both are minimum NMOS, because tail_gate carries no DC current.
- XMTAIL is 58 fingers, and XMKEEP takes the other 2 of the previous 60 with its gate on nref. Detector mode keeps the same 30:1 tail. While disabled, XMKEEP draws about 9 uA.

The first cut cut the whole tail and left det_out floating. A 400 ns run at ff_cold (a copy of the bench's deck with longer transients, outside the benches) showed the follower pumping det_out up by peak detection. XMTAIL's Vds rose from 1.42 to 1.49 V between 40 ns and 400 ns and was still climbing, so no run of a minute could show where it stops. With XMKEEP, det_out settles within 40 ns, and every device's figure changes by less than 3 mV (downwards) between the 80 to 120 ns window and the 360 to 400 ns window. The bench's runs judge the tone's start as well, which sets the highest rail figures. They were 120 ns long and are now 40 ns, because the bench's highest figure comes within the first 30 ns in both modes at every corner (`doc/runs/deck_shortening.txt`).

The always-on reference and XMKEEP add 31 uW in normal mode at tt (8.721 to 8.752 mW) and 8 uW in detector mode (9.496 to 9.504 mW), from `signoff sim signoff/kagrel.toml power --corner tt --schematic --samples 0`.

## Results

Every figure below is on the schematic, before and after the change on the same tree (`signoff sim signoff/kagrel.toml detector detector_corner function testmode soa --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic --samples 0 -j 2`). The tree holds the package fixture with coupled bond pairs, so the detector's rise is lower than the figures in the filter-corner note.

| Corner | soa before | soa after | XMDET after | Rise before, after | Corner before, after | Function gain before, after |
|---|---|---|---|---|---|---|
| tt | 2.556 V | 1.853 V | 1.42 V | 83.8, 83.6 mV | 51.4, 51.0 MHz | 12.853, 12.861 dB |
| ss_hot | 2.304 V | 1.669 V | 1.33 V | 71.3, 71.2 mV | 40.3, 40.1 MHz | 12.258, 12.264 dB |
| ss_cold | 2.340 V | 1.677 V | 1.36 V | 86.5, 84.9 mV | 46.0, 50.4 MHz | 12.735, 12.741 dB |
| ff_cold | 2.796 V | 2.034 V | 1.52 V | 110.3, 110.0 mV | 70.8, 70.4 MHz | 13.351, 13.358 dB |
| ff_hot | 2.771 V | 2.030 V | 1.52 V | 83.1, 82.8 mV | 57.0, 56.8 MHz | 12.829, 12.838 dB |

The testmode row reads no errors at every corner before and after. The power row is 9.496 mW before and 9.504 mW after at tt.

With the extracted core (`signoff sim signoff/kagrel.toml soa --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2`) the soa figure is 1.850, 1.666, 1.674, 2.030 and 2.028 V at tt, ss_hot, ss_cold, ff_cold and ff_hot, and XMDET reaches 1.42, 1.33, 1.34, 1.48 and 1.49 V.

## Supply ripple at the fast corners

The soa row still misses at ff_cold and ff_hot, by 60 to 80 mV, and the detector cannot mend that. The devices that set it sit on the test pin or across the rails, and they see the 1.98 V supply plus the RF ripple of the rails at -10 dBm. The note on supply ripple at the fast corners has the analysis and the three attempts.
