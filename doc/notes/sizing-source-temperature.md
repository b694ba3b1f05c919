# Noise figure and the source resistor's temperature

The noise figure is referred to a source resistor held at 290 K while the rest of the circuit sits at the corner's temperature. In ngspice-45 this must be set with `dtemp`, never with an instance `temp`.

## What went wrong

The sizing check first gave the source resistor `temp=16.85`. With every other resistor made noiseless, ngspice still reported an NF of 0.39 dB at 27 C, where 0 dB is exact. The excess matches a source at 317 K (27 C + 16.85 C), so the instance value behaves as an offset from the circuit temperature instead of replacing it. Without any temperature setting the same run gives 0.15 dB, which is 300.15 K against 290 K, as expected.

## Fix

- The source resistor carries `dtemp` equal to 290 K minus the circuit temperature (for example `dtemp=-10.15` at 27 C). That run gives 0.000 dB with the other resistors silent.
- With this fix the linear check agrees with the sizing script within 0.001 dB of NF at tt.
- Every noise bench that refers NF to 290 K should use the same form and be checked once with the other resistors silent (`noisy=0`).
