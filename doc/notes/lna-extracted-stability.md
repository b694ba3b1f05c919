# LNA: Rollett K on the extracted core

## Symptom

The first extraction of kagrel_core gave Rollett K of 0.01 to 0.69 across the five corners on the core bench, where the schematic gave 1.58 to 1.99. The lowest K sat near 5.3 GHz, where S11 and S22 were both about 0.97 in magnitude and S21 only 0.23.

## Cause

Two things took away the margin that the schematic showed:

- Magic extracts M0, M1 and the ESD devices finger by finger. A 3 um finger of nfet_01v8 is not a 90th of the nf = 90 instance in the kit's models. In a copy of the tt deck, 90 separate fingers gave 8% less gm and 7% more Cgd than one instance, and the schematic's K fell from 1.76 to 1.08 with the devices split alone.
- The extracted wiring couples the cascode's nets (30 fF drain to mid, 14 fF drain to M1's gate), which adds feedback through M1's gate. That gate was held only by 0.3 pF to vss, so it was nearly lossless above the band.

Both ports are nearly lossless near 5 GHz (the board match on one side and the tapped tank on the other), so little feedback is enough for K to fall below 1. A larger bypass made it worse (K of -0.42 with 1 pF more at tt), because the gate then follows vss, which moves on its bonds.

## Fix

- A 400 ohm res_high_po (2.85 um wide, 2.25 um long) in series with the 0.3 pF bypass keeps M1's gate resistive above the band and leaves the 2.4 kohm feed to vdd as it was.
- The sizing script carries the series resistor and the extracted wiring between the cell's nets (`wire_*` in params.txt), and the gain target is 14 dB, because with the extracted wiring no 50 ohm tap was found at 14.5 dB with C2 at 0.45 pF.

We compared series resistances of 200 to 700 ohm, gate stoppers of 20 to 500 ohm between the bypass and M1's gate, and a plain resistor to vdd without a bypass, on copies of the extracted core's decks at every corner. Only the series resistor of 400 to 500 ohm kept K above 1.15 at all five. With the design resized and drawn again, the core bench gives K of 1.43 to 1.65 (`signoff sim signoff/kagrel_core.toml core --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`), and the whole macro on the extracted core gives 1.44 to 1.66 (`signoff sim signoff/kagrel.toml sparam --corner ... --samples 0`). The price is noise. The sizing script, at 15 dB and without the extracted wiring, gives 1.74 dB at tt without the series resistor and 2.08 dB with it, and the noise bench on the extracted macro gives 2.04 dB at tt and 2.63 dB at ss_hot.
