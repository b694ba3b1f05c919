# Bypass: ripple on the select line

## Symptom

The first run of the bypass device-voltage bench (0 dBm, schematic, tt) gave 1.961 V, set by the Vgs of XMCASOFF, the cascode's pull-down, whose gate is on sel_bypass. The select line reached 1.92 V while the on-chip vss sat 45 mV below the board ground.

## Cause

The switch's gate was wired straight to the select line. At 0 dBm the path swings by about 0.3 V, and the switch's gate capacitance coupled that swing onto the line, which the buffer's output resistance does not hold at 2.44 GHz. Every gate on the line saw it.

## Fix

The switch's gate and the drain hold's gate are each fed through 10 kohm. The switch's gate then follows its channel at RF, which also steadies its on-resistance over the swing. The same bench gives 1.936 V at tt, now set by M1's Vds, and bypass S21 rose from -8.42 to -8.09 dB.
