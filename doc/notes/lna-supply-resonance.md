# LNA: supply bonds ringing with the on-chip decoupling

## Symptom

The first whole-macro S-parameter run at tt gave S21 of -1 dB in band, with a peak of 11 dB near 1.9 GHz and a notch at 2.24 GHz. Rollett K went below zero.

## Cause

The tank returns through vdd and the tap capacitor through vss, and each rail reaches the package through two 1 nH bonds. With only 3.6 pF between the rails on chip, the 1 nH loop resonated near 2.6 GHz and took the tank's return current with it. With 21.6 pF of decoupling the gain came back (13.5 dB), but the same loop then rang undamped near 1.1 GHz and left K at 0.25 at ff_cold.

## Fix

- The decoupling is twelve 30 um by 30 um MIM units (about 21 pF), which puts the rail resonance well below the band.
- A snubber of 20 pF behind about 7 ohm of res_high_po (four W 20 um, L 0.5 um in parallel) damps that resonance. The 7 ohm is near the characteristic impedance of the bond loop against the decoupling.
- K then stayed at 1.17 or more at every corner in the first tuning runs.
