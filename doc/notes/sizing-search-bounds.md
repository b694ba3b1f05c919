# Sizing: the input search and its bounds

The sizing script chooses Cex, Lg and the intermediate resistance gm·Ls/(Cgs+Cex) by the lowest noise factor of the lossy input network, with the drain held. Each of the three has a window in params.txt, and the script prints for each whether its answer lies on a bound (`bound_cex`, `bound_lg`, `bound_intermediate_resistance`, each none, low or high) and warns on stderr when one does.

## Symptom

The first landing chose Cgs+Cex of 0.6 pF, 40 ohm and Lg of 0, which were the lower, upper and lower edges of the window (0.6 to 0.9 pF, 25 to 40 ohm, 0 to 2 nH). These were the window's choices, not the network's.

## Cause

The noise factor falls as the intermediate resistance rises, because the board L-match then transforms less and loses less. With the drain held and no spiral, the script's network at tt gives:

| Cex | 40 ohm | 50 ohm | 60 ohm | 80 ohm | 100 ohm |
|---|---|---|---|---|---|
| 0.2 pF | 1.83 dB | 1.74 dB | 1.68 dB | 1.63 dB | 1.63 dB |
| 0.27 pF | 1.79 dB | 1.72 dB | 1.68 dB | 1.67 dB | 1.71 dB |
| 0.34 pF | 1.78 dB | 1.74 dB | 1.72 dB | 1.75 dB | Ls too long |

Above 50 ohm the optimum slides toward the point where the board's Cm has nothing left to do. The technique raises a real part below 50 ohm to 50 ohm, so 50 ohm stays the upper bound and the answer lies on it. A spiral only moves inductance from the Q 30 board coil to a Q 8 spiral, so Lg of 0 is the answer whenever the spiral is the lossier part.

## Fix

- The window is widened to its physical limits, each with its reason in params.txt: Cex and Lg from zero, Cex up to one 30 x 30 um MIM, Lg up to all the series inductance the match needs, and the intermediate resistance from the shortest source bond set with the largest Cex up to 50 ohm.
- The search starts on a 9 x 5 x 9 grid over the whole window and refines five times around the best point, halving the step each time.
- With the current operating point the script reports Cex of 0.27 pF inside the window, Lg on its low bound and 50 ohm on its high bound.

Two hand-made cases hold the report. On a simple device, the project's window gives the same two bounds. With a Q 20 spiral, Q 10 bonds, a gate noise ratio of 6 and room up to 8 nH and 300 ohm, the answer lies inside every bound (Cex 0.11 pF, Lg 4.5 nH, 106 ohm).
