# Sizing script and the cascode gate

The sizing script solves the input match and the drain tank on a linear network of the LNA. Its values, typed into kagrel_lna and the package fixture, first gave S11 of -11.7 dB at tt on the transistor bench, where the script predicted better than -25 dB. The cause was the script's model of the cascode, and the script now holds M0 and M1 as the cell does.

## What was wrong

The script treated M1 as an ideal current buffer with its gate at AC ground. In the cell, M1's gate sits on a 0.3 pF bypass behind 2.4 kohm, which is kept small for Rollett K at ff_cold, so the gate is about -j220 ohm at 2.44 GHz. Together with M1's output conductance (3.6 mS at L 0.15 um), this lets the tank voltage reach M0's drain. The Miller current through M0's Cgd then adds capacitance at the gate and lowers the real part of the input.

We measured the impedance into the gate node of the real cell with its bias (kagrel_lna, kagrel_bias, the rest of the macro and the fixture, rf_in cut, 1 A AC into the gate), changing one thing at a time:

| Case at tt | Z into the gate (ohm) |
|---|---|
| cell as typed, fixture supply bonds | 26.0 - j74.6 |
| ideal vdd and vss | 27.6 - j75.8 |
| and M0's body at its source | 27.5 - j75.2 |
| and no wire loads | 28.3 - j77.4 |
| ideal supplies, cascode gate at AC ground | 28.3 - j85.1 |
| ideal supplies, drain at AC ground | 27.7 - j85.7 |
| script before the fix (gate branch) | 31.2 - j87.3 |

The cascode gate and the drain load account for about 10 ohm of reactance. The body connection moves it by less than 1 ohm and the wire loads by about 2 ohm. The old op deck also set the bias by hand (4.5 mA, M0's drain at 0.7 V), while the mirror gives 4.7 mA with M0's drain at 0.89 V.

The same cascode action set the drain's own resistance to about 720 ohm, which is why the bench gave 13.6 dB of S21 against the 16 dB the script predicted.

## Fix

- The op deck biases the stack from kagrel_bias and the bench current (100 uA with 1 Mohm), with the cascode gate at the supply and both bodies at vss. It then measures the full 3 x 3 Y-parameters of M0 (gate, drain, source) and of M1 (gate, drain, source) at 2.44 GHz at that bias, with the body at AC ground.
- The script stamps these as Y-blocks. M1's gate is a node of its own, loaded by the bypass and the bias resistor from params.txt. The cell's wire loads on the gate, source, mid node, drain and tap are in the network as well, and Rb is the measured 30.8 kohm.
- Because the input now depends on the tank, the match and the tank are solved in turn until Cm and Lm settle (at most eight passes).
- Ld resonates with three times the drain capacitance that the cascode leaves (tank_cap_ratio). The old rule, four times the drain capacitance of a stack with its cascode gate grounded, gave 5.9 nH, and the tank solve found no Rd, C1 and C2 for it.
- The gain target is 15 dB. At 16 dB the solve asked for Rd of 1.4 kohm, and Rollett K on the bench fell to 0.86.

The linear ngspice check builds the same Y-blocks from VCCS and CCCS elements and agrees with the script within 0.001 dB of S21 and NF.

## Result

With the script's tt values typed into the cell and the fixture, the transistor benches give:

| Corner | S21 (dB) | S11 (dB) | K min | NF (dB) |
|---|---|---|---|---|
| tt | 14.43 | -18.2 | 1.79 | 1.58 |
| ss_hot | 13.42 | -15.4 | 2.08 | 2.09 |
| ff_cold | 15.45 | -19.6 | 1.51 | 1.14 |

The remaining gap at the gate was about 1.7 ohm of real part from the vdd and vss bonds, which carry the tank's signal current, while the script treated vdd and vss as AC grounds. The script now holds both rails on their bonds, M0 and M1 as 4 x 4 Y-blocks with the body on vss, and the ESD junctions and the detector's load as measured (see the note "Sizing: centring the LNA at 2.44 GHz"). The tank's Ld is no longer three times the drain capacitance, because C2 is now given for Rollett K and Ld is solved.
