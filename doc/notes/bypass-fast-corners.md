# Bypass: device voltage and the model's fit at the fast corners

Three bypass rows miss at the fast corners, and stand in `signoff/pending` with these figures: the highest device voltage at 0 dBm (bypass_soa) at ff_cold and ff_hot, and the model's bypass IIP3 and its check at -10 dBm at ff_cold. All figures here are from `make characteristics` of 2026-12-25 and, for the device lists, the post logs of `signoff sim signoff/kagrel.toml soa_bypass --samples 0` of the same day.

## Device voltage

### Symptom

bypass_soa is 1.897 V at tt and 1.710 and 1.711 V at the slow corners, and 2.092 V at ff_cold and 2.097 V at ff_hot against 1.98 V.

### Cause

At ff_cold the highest is the Vds of every finger of the cascode M1 (2.092 V), with its Vgd at 2.013 V. In bypass M1's gate is pulled to vss and its drain is held at the supply through Ld, so its Vgd is the 1.98 V supply plus the ripple that the rails carry at 0 dBm. mid sits below vss, because M0's gate keeps its bias and swings with the input while M0 carries no current. The next devices are across the rails or on the test pin: the test pin's ESD PMOS at 2.046 V and the mux's pull-down at 2.044 V in the same run. They reach these levels whatever M1 does, for the reason of the normal-mode soa row (the note "Device voltages: supply ripple at the fast corners"), which stands unmet with three recorded attempts.

### Where it stands

Raising M1's gate in bypass would take M1's Vgd under 1.98 V but leave the rail devices over it, so the row cannot close at ff until the normal-mode row does. No attempt on M1 alone is recorded. The row stays unmet with its figures.

## The model's bypass fit at ff_cold

### Symptom

The bypass IIP3 from the model's two-tone run is 8.50 dBm at ff_cold against +10 dBm, and the fit misses the -10 dBm check run by 0.317 of its third-order term against 0.3. Every other corner meets both (10.07 to 12.33 dBm, 0.14 to 0.21).

### Cause, as far as it was analysed

a3_bypass at ff_cold is 0.785, against 0.41 to 0.44 at tt, ss_cold and ff_hot, and the third-order gain lies 70 degrees from the first-order one, so the path expands before it compresses; the transistor gain at 0 dBm is still only 0.21 dB off its -20 dBm value. The check miss is largest where a3 is largest, which points at a fifth-order part that a fit of two terms leaves out. Which device sets a3 at ff_cold was not found.

### Attempts

`make bypass-iip3-attempts` reruns the bypass tone decks of the model bench at tt on the schematic with one edit each (`doc/runs/bypass_iip3_attempt_*.txt`), against 9.44 dBm as designed on that netlist: switches twice as wide gave 9.99 dBm, less path resistance 9.54 dBm, and a higher path bias 8.72 dBm. The wider switches also take S11 at tt to -6.59 dB on the extracted core (`doc/runs/bypass_match_attempts.txt`), so none of the three is taken.
