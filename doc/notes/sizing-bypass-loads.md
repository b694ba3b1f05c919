# Sizing: the bypass cell's loads

The sizing script now stamps the bypass cell in normal mode, measured by `sizing/m0_op.sp` at each corner: a shunt at rf_in, a shunt at the tap, a shunt at the drain and a coupling from rf_in to the tap. With the 30 um switches at tt they are about 12, 15 and 22 fF with 24, 26 and 28 uS, and under 0.01 fF through, because the tee's shunt grounds the path's midpoint in normal mode (the first single switch gave 3.9 fF through).

## Failures met

- The input match and the tank, solved in turn, did not settle within eight passes once the rf_in shunt was in place. The passes still shrank the step by about a factor of six each time, so the script now allows sixteen.
- With C2 held at 0.25 pF and the tap's new shunt, the tank found no 50 ohm tap at 14 dB. C2 went to 0.22 pF, so the tap kept about the capacitance it had, and later to 0.075 pF for Rollett K of the drawn core (the note "LNA: Rollett K with the coupled supply bonds").
- With the drain hold's NMOS at 120 um (49 fF on the drain), the tank again found no design at 14 dB, because Ld cannot grow past the drain's own capacitance and the Q 8 coil then caps the tank's resistance. At 60 um it converges with Rd at 851 ohm.
- The refusal of a low Rb came only after the tank, which no longer converges with Rb at 5 kohm. Rb is now also judged on the searched input, ahead of the tank.

## Result

Against the design before the bypass devices, the script as it stands (30 um switches, C2 at 0.075 pF, the wire loads of the drawing) moves Cex from 270 to 277 fF, Rd from 727 to 822 ohm, C1 from 670 to 652 fF, Lm from 4.25 to 4.16 nH, Cm from 2.07 to 2.09 pF and Ld from 4.20 to 3.89 nH, and its NF at tt from 2.245 to 2.272 dB (`make sizing`).
