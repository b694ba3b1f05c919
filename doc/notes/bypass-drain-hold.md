# Bypass: the drain hold

In bypass the drain must sit at AC ground, so that the tank comes off the tap and M1, with its gate and mid at vss, sees no drain swing. The first hold was a PMOS from the drain to vdd, its gate on the complement of the select.

## Symptom

With a 400 um PMOS in place and switched off, the model bench's normal-mode fit failed on the schematic at tt (`signoff sim` of the model bench with a schematic-only configuration): the -30 dBm check missed by 0.98 of the third-order term, with the limit at 0.3, and the third-order phase moved from 170 to 114 degrees. A 100 um PMOS still missed by 0.45. Drawn at L 0.5 um in place of 0.15 um, the 400 um device missed by 0.96, so the channel was not the cause.

## Cause

The off PMOS's drain junction sits on the drain, whose DC level is vdd, against an n-well that is also at vdd. The junction is at zero bias, where its capacitance bends most, and the drain swings by about 0.2 V already at -25 dBm input. The bend grows with the junction's area. A gate RC that held the PMOS hard off at RF left the miss unchanged.

## Fix

The hold is now an NMOS to vss behind two 30 um MIMs in parallel (3.6 pF), with its drain held at vdd/2 by two 100 kohm resistors, in kagrel_bypass. Ld still holds the drain's DC at vdd. The NMOS junction is reverse biased by 0.3 V or more over the swing at -10 dBm input, and its Vgd stays at about 1.5 V. With it the fit's check error is 0.071, against 0.093 before the bypass devices. The NMOS is 60 um, because 120 um put 49 fF on the drain and the sizing script found no tank for 14 dB with it. Its gate is fed through 10 kohm, like the switch's.

The complement of the select is no longer needed, so the controller has one bypass buffer.
