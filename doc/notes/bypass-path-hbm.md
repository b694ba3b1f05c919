# Bypass: the path's DC blocks carry the zaps onto the switches

## Symptom

In the run of `make characteristics` of 2026-12-25 with the bypass drawn in, the highest gate oxide other than M0 and the pad devices rose in the zaps of the RF pins. In the HBM check's run of `make characteristics`, before the bypass, it was 2.4 V at worst in the rf_out zaps and 4.1 V in the rf_in zaps; with it, 54.9 V in the rf_out zaps (hbm_rf_out_oxide row) and 50.0 V in the rf_in zaps (hbm_rf_in_oxide row). The post logs name the series switches of the extracted core: XMSW2, whose far end is path_mid, in every rf_out zap, and XMSW1, whose far end is path_in, in every rf_in zap. No locked row moves, because the HBM gate rows carry no limit (the `hbm:gate_rows` entry of `signoff/pending`).

## Cause

The path is blocked at both ends by MIMs and its terminals are biased through 60 kohm, so nothing but the switches' junctions holds path_in and path_mid during a zap. A positive zap lifts the pad to about 60 V and the block carries the edge onto the node, where the NMOS drain junction is reverse biased and the kit's models give it no breakdown: path_mid reached 48.7 V at tt in rf_out_pos_vss. A negative zap charges the block while the junction holds the node near -1.5 V, and as the pad returns the charge lifts the node to 48.6 V (rf_out_neg_vss at tt). The switch's gate sits on the unpowered select line near 0 V, so the whole lift stands across its oxide. The input block does the same to path_in from rf_in, to 49.8 V at tt.

## Fix

Not made in the bypass issue. A copy of the tt run folders of hbm_rf_in and hbm_rf_out from the same run, with two off PMOS of 4 um (drain on path_in or path_mid, gate, source and body on vdd) added to the extracted core's netlist and run by hand with ngspice, held path_mid to 5.7 V and path_in to 4.4 V over the eight zaps, against 48.7 and 49.8 V; that deck is not kept. It is not the fix to draw. An off PMOS on path_in would see vdd against the path's swing in bypass, about 2.1 V at a 0 dBm input with the path at vdd/6, over the soa limit of 1.98 V, and those runs kept the kit's fixed body network, which the note "Series resistance of the ESD diodes" shows to be lower than the drawn well's. The candidate is a kit junction diode from each path node to vdd (sky130_fd_pr__diode_pd2nw_05v5), which has no oxide and whose series resistance the kit gives per area. The same copies with two such diodes of 20 um2 (about 11 fF each at 1.5 V of reverse bias) in place of the PMOS held path_in to 3.4 V in rf_in_pos_vss, but the next zap, rf_in_neg_vss, crawled: its transient took steps of a fraction of a picosecond near 167 ns and was stopped after 25 minutes, where the bench's zaps take about a minute each. So the diodes need the cause of that stall found before they go into the drawing, with their load in the sizing script. Until then the datasheet's ESD section prints these figures as measured.
