# Model: a mirror slip does not reach the IIP3 limit

## Symptom

The planted mirror fault was meant to move the model's IIP3 under the specification's -10 dBm. With the reference's two dummy fingers strapped in, in the layout script and in the cell alike, M0 runs at 2.1 to 3.1 mA instead of 4.3 to 5.3 mA, and the model bench on the patched copy gives an IIP3 of -3.57 dBm at ff_cold and -0.07 to -1.86 dBm at the other corners. The iip3 row holds, so the fault is not caught.

## Cause

The cascode's third-order term falls with its first-order term as the current drops, so the input-referred intercept hardly moves until M0 leaves strong inversion. Fits on copies of the extracted netlist with the reference widened (the same fit as the model bench, two points checked with the bench itself) gave:

| Reference fingers | M0 current | IIP3 |
|---|---|---|
| 1 to 4 | 9.9 to 2.1 mA | -3.6 to +2.7 dBm |
| 10 | 0.88 mA | -7.5 dBm at ss_cold |
| 16 | 0.57 mA | -12.4 dBm at ss_cold, with 3.4 dB of gain |

A reference of ten or more of M0's fingers is no longer a slip of the ratio, and a longer reference raises the current and the IIP3.

## Outcome

- The fault stays aimed at the iip3 row as a listed miss in `signoff/pending`, with the figures above. It still moves a figure of the model by 2.4 dB at ff_cold.
- No row of the specification bounds M0's current, so none catches this slip. S21 at ss_hot falls to 10.27 dB on the patched copy, which is still above its 10 dB limit.
