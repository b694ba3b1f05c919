# LNA: cascode gate bypass and stability

## Symptom

With a 1.25 pF MIM bypass on M1's gate, Rollett K reached its lowest value of 0.92 near 4 GHz at tt, and it fell further at ff_cold.

## Cause

The cascode gate, its bypass and the vss bonds form a series-resonant return above the band. A larger bypass moved that return closer to the band and made it stronger (0.78 with 1.6 pF). The effect follows the gate network, not the device size.

## Fix

The bypass is 12 um by 12 um (about 0.3 pF) behind a 4 um res_high_po from vdd. K rose to 1.42 at tt with 0.3 dB less gain, and the lowest K moved to the rail resonance, which the supply snubber damps.
