# Bypass: the switch's bias and Rollett K

The series switch's terminals need a DC level of their own, because the pad sits at M0's gate bias and the tap at vdd/2.

## Symptom

Two arrangements took Rollett K of the normal mode under 1 on the schematic at tt, where it was 1.41:

- With the output DC block left out, the switch's far end on the tap, and the input end fed from the tap through 60 kohm, K fell to 0.97 near 0.7 GHz. Removing the 60 kohm feed alone restored 1.46.
- Moving the tap's own bias from vdd/2 to vdd/4, so that the switch would get more drive, took K to 0.86 near the same frequency.

## Cause

Near 0.7 GHz the amplifier's S12 is tiny and the input is almost purely reactive, so K is a ratio of two small numbers. Any added path from rf_in to rf_out, even 60 kohm through the input DC block, moves it.

## Fix

The path is blocked at both ends, and both terminals are fed through 60 kohm from a node of their own at about vdd/6, which a 10 um MIM decouples. The tap stays at vdd/2. K of the normal mode is 1.45 at tt on the schematic with the bypass cell in place.
