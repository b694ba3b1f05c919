# Junction perimeters shorter than the gate edge

## Symptom

The first ESD pad gave pd = 5.8 um for a 100 um wide device. M0 and M1 had pd = 104 um for 270 um of width.

## Cause

The kit's MOS models use perimeter mode 1, where pd and ps include the edge along the gate. A perimeter shorter than the width is then clamped, and the sidewall part of the junction drops out without a warning. The ESD capacitance and the cascode node's capacitance were both too low.

## Fix

Every device now gives its diffusion as strips of 0.58 um between fingers and 0.29 um at the ends, with each strip's perimeter taken all round: 2 (Wf + 0.58) for a shared strip. For M0 (90 fingers of 3 um) that is ad = 78.3 um2 and pd = 322.2 um.
