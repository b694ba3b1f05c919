# Layout of the gain-step bypass

The bypass path and the drain hold of `cells/kagrel_bypass.spice`, and the cascode cut-off of `cells/kagrel_lna.spice`, are drawn into the core by `layout/kagrel_core.tcl`. They sit above the RF rows. With them the core is 197.2 by 273.0 um (53,829 um2), against 197.2 by 231.8 um (45,696 um2) before the bypass.

| Part | Place | Drawing |
|---|---|---|
| XCHOLD1, XCHOLD2 | row D, over M1 and the end of M0 | turned by 270 degrees, so the top plates face each other and the bottom-plate strips run along the top |
| drain to the hold | from XRD's lower end | m4 across the tap wire into XCHOLD1's top plate |
| XMHOLD, XRHOLD, XRHOLDBOT | on M0's ring, left of the hold capacitors | XMHOLD's p-tap ring tied to M0's ring, XRHOLDBOT folded in five units of 20 um |
| bias resistors | three rows over the iref strap | vdd ends on the right finger, vss on an m1 riser from XMHOLD's ring |
| XCOUT1, XCOUT2 | row E, over the hold capacitors | one m3 bottom plate on rf_out, fed from the tap wire on m4 through XCOUT1's strip |
| XCBIAS | row E, left of XCOUT2 | bottom plate on the vss riser |
| XMSW1, XMSW2, XMSHUNT | row E, in one p-tap ring from x 47.4 um | the switch tee, 30 um each in six fingers, described below |
| XRSWITCH1 | under the tee's ring | lying, its select end joined to the select riser by a stack and an m4 bar, because the ring is shorter than the resistor's reach |
| XRSWITCH2 | right of the tee's ring | standing, its select end at the bottom on the select riser |
| XRPATH1, XRPATH2 | over the tee's ring | path_out on m4 to XCOUT2's top plate |
| XCIN | over the rf_in pad | 17 um across and 31 um up, so that it clears the iref strap on m3 at x 21.5 um; top plate on the pad's strap, path_in up its right side and across to XMSW1 on m4 |
| XMFEED, XMCASOFF | beside XRCAS's upper end and M1's gate link | gates on an m3 column to the select line |

| Port | Layer | Place |
|---|---|---|
| sel_bypass | m2 | right edge, y 201.06 to 201.46 um |
| sel_bypass_n | m2 | right edge, y 205.81 to 206.21 um |

The sizes are in the BYPASS SIZES block at the top of the script, and the positions follow them, so a MIM, XRPATH or switch retune is a one-line change. DRC passes with every MIM 1 or 2 um smaller, with XCIN 1 um and XCOUT and XCHOLD 0.5 um larger, with XCBIAS 0.5 um larger, with XRPATH at 0.6 and 2.0 um, and with XMSW1 and XMSW2 at 12 and 24 fingers. XRPATH at 0.5 um fails P+poly.1a in the kit's drawing. XCOUT and XCBIAS share the width left of the tap wire, and XCOUT at 30.5 um with XCBIAS at 11 um fails capm.11.

The schematic gives XCOUT's top plate to path_out, so the bottom plate, which carries the substrate capacitance, is on rf_out. In normal mode path_out reaches rf_out through 3.6 pF, so the plate would load the tap almost as much on path_out.

## Switch tee

The tee exists for isolation in normal mode, so the path is drawn in line from the bottom of the ring to the top:

- path_in comes in on m4 from XCIN's strip and lands on XMSW1's lower half.
- One m2 sheet carries the tee from XMSW1's upper half, across the gap between the switches, to XMSW2's lower half. A short m2 strap takes it to XMSHUNT's drain, right of the switches.
- path_mid leaves XMSW2's upper half and rises to the lower heads of XRPATH1 and XRPATH2.

XMSHUNT's sources reach the ring's lower edge on m2, and the ring is tied to the vss riser beside XRSWITCH2. XMSW1 is strapped along its bottom to XRSWITCH1 and XMSW2 along its top to XRSWITCH2, so nothing of either gate but the contacts' stubs lies between the switches. XMSW2 is set one strip right of XMSW1, so the ends of its path_mid strips face tee strips and not path_in strips.

From the extraction of `signoff run signoff/kagrel_core.toml` with the 30 um switches:

| Net pair | Extracted wiring |
|---|---|
| path_in to path_mid | none |
| path_in to path_out, rf_out, drain or hold_mid | none |
| rf_in to path_mid, path_out, rf_out, drain or hold_mid | none |
| path_in to path_tee | 6.2 fF |
| path_tee to path_mid | 6.0 fF |
| path_tee to vss | 4.6 fF |
| switch_gate_in to switch_gate_out | 0.07 fF |

The earlier drawing, with one switch, had 12.4 fF from path_in to path_mid, mostly between its interleaved strips. The tee of two 80 um switches that followed had 16.6 fF from path_in to the tee.

## Extracted nets

From `signoff run signoff/kagrel_core.toml`. The extraction adds the m4 over m3 of every MIM as wiring in parallel with the device, about 0.09 fF/um2 of plate, so the totals of the nets on MIM plates include it.

| Net | To vss | All wiring | Of which MIM overlap |
|---|---|---|---|
| rf_in | 12.9 fF | 70.5 fF | 47.7 fF (XCIN) |
| rf_out | 66.5 fF | 281.1 fF | 161.0 fF (XCOUT), 33.4 fF (C1) |
| drain | 13.5 fF | 254.1 fF | 160.8 fF (XCHOLD), 33.4 fF (C1) |
| path_in | 16.3 fF | 72.8 fF | 47.7 fF (XCIN) |
| path_tee | 4.6 fF | 19.0 fF | |
| path_mid | 3.1 fF | 12.1 fF | |
| path_out | 9.9 fF | 174.2 fF | 161.0 fF (XCOUT) |
| hold_mid | 45.6 fF | 222.0 fF | 160.8 fF (XCHOLD) |

| Corner | core_s21 |
|---|---|
| tt | 13.32 dB |
| ss_hot | 12.44 dB |
| ss_cold | 13.27 dB |
| ff_cold | 14.07 dB |
| ff_hot | 13.32 dB |

## Whole macro on the extracted core, first tee

With the first tee, of two 80 um switches, and C2 at 0.25 pF, from `signoff sim signoff/kagrel.toml sparam --corner tt,ss_cold,ff_cold --samples 0` and the same with `bypass --corner tt,ss_hot,ss_cold`. The repairs that followed, C2 at 0.075 pF and 30 um switches, are in the notes "LNA: Rollett K with the coupled supply bonds" and "Bypass: gain and match against the plan's budget", and the figures of the drawing as it stands are in the datasheet.

| Corner | s21_db | s11_db | k_min | K below 1.2 GHz |
|---|---|---|---|---|
| tt | 13.28 | -11.29 | 0.85 at 4.7 GHz | 1.32 |
| ss_cold | 13.21 | -9.51 | 0.45 at 4.5 GHz | 1.34 |
| ff_cold | 14.03 | -14.45 | 0.90 at 5.0 GHz | 1.13 |

| Corner | s21_min_db | s21_max_db | s11_db | k_min |
|---|---|---|---|---|
| tt | -10.19 | -9.36 | -7.17 | 1.10 |
| ss_hot | -11.91 | -10.97 | -6.35 | 1.10 |
| ss_cold | -11.37 | -10.38 | -5.82 | 1.09 |

The tee removed the dip near 0.7 GHz. Rollett K now falls below 1 where the tap rings with the output bond and the vss pair, as in `lna-tap-cap-coupled-bonds.md`. The schematic gives K of 1.36 or more at the same corners. In copies of the ss_cold deck, the single wiring capacitors that move K most are rf_out to vss (0.76 without it) and hold_mid to vss (0.63 without it). Both are mostly the substrate capacitance of the bottom plates of XCOUT and XCHOLD, which the schematic's MIMs do not carry, so no placement of the tee recovers it. With C2 at 7 um in the copy, K at ss_cold is 0.99.

In bypass, the bypass nets' wiring costs about 0.24 dB of S21 at ss_hot and the tee's own nets about 0.1 dB. Most of the loss against the schematic (-9.89 dB, S11 -10.5 dB) comes from the wiring of the other nets, led by gate, src, rf_in and rf_out.

## Drawing failures

- Magic's DRC failed via.5a on XMFEED and XMCASOFF. The generator draws a single 1 um finger with 0.23 um m1 strips 0.21 um apart, narrower than a via1, and the script's strip via grows m1 to 0.32 um, which would then close the gap. The via1 on these strips is drawn bare, with m1 run on 0.06 um along the strip, and source and drain vias are offset in height.
- The hold switch's source sheet is 6 um wide, so met2.3b asks 0.28 um to the gate link's m2. The link sits 0.5 um beyond the last strip.
- The tee's switches are strapped at one end each. The generator's gate contacts at the other ends carry 0.29 by 0.23 um of m1, which failed met1.6. Each has an m1 stub of 0.45 um into the gap between the switches.
