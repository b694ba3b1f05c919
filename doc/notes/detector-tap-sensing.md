# Detector: too little rise when sensing the tap

## Symptom

The first detector took its signal from the tap (rf_out) through a 0.5 pF coupling capacitor into an NMOS source follower with a grounded bulk. With 32 mV and 100 mV of tap amplitude, which is the -30 and -20 dBm pair at ss_hot with S21 at its 10 dB limit, the test pin rose by 23 to 24 mV. That passes the 20 mV limit with almost no margin, and it stayed there whatever the follower's width (20 to 160 um) or current (14 to 38 uA).

## Cause

The gate-source swing was 93% of the tap amplitude, so coupling was not the loss. The bulk of the follower sits at vss, so its source follows the rectified gate-referred shift with a gain of only 1/n. The output moves by about Vt·ln I0(A/(n·Vt)) instead of n·Vt·ln I0(A/(n·Vt)), which is close to what we measured at n of about 1.5.

## Fix

The follower now senses the drain, which swings two to three times the tap. The coupling capacitor is 200 fF against about 20 fF of gate load, so the drain sees 24 fF with the detector off and 28 fF with it on at 2.44 GHz, wire estimate included. The same follower then gives 65 mV at ss_hot with a drain-to-tap ratio of 2, and 40 mV with a ratio of 1.5. rf_out stayed a port of the cell, open inside it, until the review of the first landing had it removed.
