# Layout of the core

The core is drawn by `layout/kagrel_core.tcl` from the kit's Magic generators and written to `build/layout/kagrel_core.gds` by `make layout`. The decoupling and snubber MIMs form a bank of 23 units of 30 um at the bottom, with one m3 bottom plate on vss. Both supply clamps lie in a band between the bank and the rails, and the vdd rail (m4) and the vss rail (m3, m2) run above the band. Above the rails are the tank, bypass and input MIMs, top-aligned under the RF devices. M0 and M1 sit in one row with the reference beside M0, all inside a p-tap ring, and the bias and tank resistors are placed above the ring. The ESD pads take the left (rf_in) and right (rf_out) edges, and the iref pad sits on the rails next to the rf_in pad.

`doc/kagrel_core_layout.png` is drawn from the GDS by `make layout-plot`.

## Drawing rules that the generators do not give

- M0 and M1 are two nfet cells of 90 fingers placed 43.2 um apart, so that M0's last strip is M1's first. Mid takes the even strips of both, src M0's odd strips and drain M1's odd strips.
- At L 0.15 um the generator contacts each gate at one end only, alternating. A poly bar across each end joins all fingers, so every finger is fed from both ends, as the fixture's gate resistance assumes.
- Source, mid and drain are strapped on m2 over the device (src and drain on the lower half, mid on the upper), because the gate pads block the m1 strips at both ends.
- The reference has four fingers of M0's geometry. The two outer ones are dummies with gate, source and drain on vss, which LVS drops.
- The ESD devices (the three pads and the grounded-gate clamp) are drawn by hand with 2.5 um drain strips and the contact in the middle, because the generator puts every contact next to its gate. The drawing matches the cells' ad, as, pd and ps.
- MIM tops are reached on m4, and every via2 or m3 island keeps more than 1.34 um from an unrelated MIM (capm.11), so the source and drain connections to Cex and C1 are made above the MIMs.
- The m3 islands cut in the band's vss plate keep 0.45 um clear of it, because the plate is wide metal (met3.3d and m3.3cd ask 0.4 um above 3 um of width).

## Clamp band and iref pad

The bank starts one row pitch (31.6 um) below the origin, so the band fits under the rails while the RF rows, the rails and the pads stay where they were. The core grew from 197.2 by 200.2 um (39,466 um2) to 197.2 by 231.8 um (45,696 um2).

| Part | Place | Drawing |
|---|---|---|
| XRCCLAMP, XMC | under the rails, x 1 to 100 um | 200 fingers of 12 um at L 0.18 um in one row, in its own p-tap ring |
| XCLAMP | below XMC at the left | twenty ballasted fingers of 10 um in one row, in a p-tap ring |
| XRCCLAMP, timer resistors | beside XCLAMP | fourteen 45 um units folded at alternate ends, vdd at the top right, sense at the bottom right |
| XRCCLAMP, timer MIM | right of XMC | 30 by 30 um, its top plate reached on m4 from the sense end of the chain |
| XRCCLAMP, trigger | right of the MIM | the three inverters, pfets in an n-well ring above the nfets' p-tap ring |
| XESDIREF | on the rails beside the left vdd finger | the rf_in pad's cell, its n-well ring fed from the same finger |

Over the left part of the band the m3 plate is vss and an m4 sheet above it is vdd, both joined to the rails along the whole band. XMC's sources reach the plate through via2 over the source strap on the lower half of the row. Its drains reach the sheet through an m3 island cut in the plate over the drain strap on the upper half, so a 1.3 A discharge spreads along the whole row. XCLAMP's drains do the same, and its gates and sources sit on its ring. The decoupling columns reach vdd through the sheet, and the snubber's vdd strap crosses the band at the right edge.

Sense runs on m2 under the timer MIM to the trigger. Each inverter's input and output cross between the two trigger rings on m2, and one m2 track between the rings chains the stages. The gate leaves along the top of the band to a link at XMC's right end, and poly bars and m1 straps feed every finger from both ends. XMC's ad, as, pd and ps in the cell follow its drawn strips (0.30 um between gates, 0.295 um at the ends, 12 um long).

The extraction names the clamp's nets after the schematic, as it does for xlna_mid, so no label is drawn inside the clamp. A label would also become a port of the core at `port makeall`.

| Net in the cell | Extracted net |
|---|---|
| sense | xrcclamp_sense |
| n1 | xrcclamp_n1 |
| n2 | xrcclamp_n2 |
| gate | xrcclamp_gate |

LVS merges the timer's series units, so their inner nodes keep names from their coordinates.

The iref pad's strap carries a second iref label. It rises on m3 left of the reference capacitor and runs along the top of the core into the far end of the cascode's m3 feed, so the pad sits on the pin side of XRCAS. M1's gate sees it only through XRCAS.

The table compares the extractions of `signoff run signoff/kagrel_core.toml` before and after the band. The RF nets' wiring is unchanged.

| Net | Wiring before | Wiring after |
|---|---|---|
| gate, src, drain, rf_out, mid, cas | 67.3, 76.4, 88.1, 91.5, 85.2, 56.0 fF | unchanged within 0.01 fF |
| rf_in | 19.85 fF | 19.81 fF |
| iref | 14.6 fF | 43.3 fF |
| vdd to vss | 1,225 fF | 1,983 fF |
| whole core | 2,606 fF | 3,731 fF |

core_s21 is 13.79 dB at tt and 12.96 dB at ss_hot, against 13.78 and 12.95 dB before. In `signoff sim signoff/kagrel.toml sparam --samples 0` Rollett K at ss_cold falls from 1.38 to 1.26, with its minimum near 5.0 GHz. The capacitance the iref pad adds to the pin accounts for most of that, because a copy of the run without the pad's transistors gives 1.36. Elsewhere S21 moves by 0.01 dB at most, S11 by 0.10 dB at most (ff_cold), and K and abs(Delta) by less than 0.001.

## Generator traps

### Symptom

The first bank was drawn with the MIM generator's `ny` arrays and came out 95 um below the intended origin. The strapping vias on M0 and M1 drifted off their strips by up to 0.45 um, and Magic's full DRC reported about 1200 m1 spacing errors. The snubber resistors failed Magic's P+ poly.1a. In the first clamp band, DRC passed but LVS found the timer's sense node, the chain's vdd end and the trigger's n-well ring open.

### Cause

- An arrayed MIM cell carries the FIXED_BBOX of its last unit, and `getcell` places that box, not the array.
- Under L 0.185 um the generator stretches the finger pitch to 0.185 + 0.29 um and snaps it to 0.48 um, not 0.475 um.
- The generator draws a 0.5 um res_high_po with a body of 0.34 um between the contact heads, under the 0.35 um minimum.
- Magic writes via2 and via3 cuts only where a 0.2 um square fits inside the contact with a border of 0.04 um (via2) or 0.06 um (via3). The band's stacks used the 0.26 um of a via1 on a ring edge or a resistor head, which writes no cut and raises no DRC error.

### Fix

- Every MIM unit is a single generator cell, and the script joins the top plates.
- The script uses a pitch of 0.48 um below L 0.185 um.
- The snubber units are 0.52 um long.
- Every via2 and via3 in the band is at least 0.4 um in both directions, and a stack on a narrow edge keeps its via1 at 0.26 um.

## Extracted core against the schematic

The table compares `signoff sim signoff/kagrel_core.toml core --corner C -j 2` on the extracted core with the same command and `--schematic`, for Cex 11.47 um, Rd l = 5.72 um, C1 19.62 um and C2 14.85 um.

| Corner | S21 extracted | S21 schematic | S11 extracted | S11 schematic | K extracted | K schematic |
|---|---|---|---|---|---|---|
| tt | 14.25 dB | 14.90 dB | -13.3 dB | -18.5 dB | 0.24 | 1.76 |
| ss_hot | 13.30 dB | 14.04 dB | -12.1 dB | -21.6 dB | 0.33 | 1.99 |
| ss_cold | 13.97 dB | 14.70 dB | -12.3 dB | -22.0 dB | 0.01 | 1.70 |
| ff_cold | 15.19 dB | 15.80 dB | -13.8 dB | -16.6 dB | 0.28 | 1.58 |
| ff_hot | 14.46 dB | 15.04 dB | -14.0 dB | -15.1 dB | 0.69 | 1.58 |

The extracted core loses 0.6 to 0.75 dB of S21, its input match gets worse, and Rollett K falls below 1 at every corner. Its lowest value lies near 5 GHz, where the output reflection S22 comes close to 0 dB.

Two effects add up:

- Magic extracts M0, M1 and the ESD devices finger by finger, and the kit's models give a single 3 um finger a different device than a 270 um instance with nf = 90. A copy of the schematic deck with only M0 and M1 split into 90 fingers already loses much of the schematic's K.
- The extracted wiring adds about 30 fF from drain to mid and 30 fF from src to mid, mostly the side-by-side strips of the fingers themselves. The generator's m1 is drawn only on the half of each strip that its strap via uses, which halved both from 57 fF.

The layout cannot recover this margin. The cascode gate network and the tank have to give K a margin against the finger-by-finger devices before the models configuration takes the extracted core. The damped cascode bypass in the note on Rollett K of the extracted core does that.

## Replica of the cascode

The low-voltage cascode mirror adds XMREFCAS (two of M1's 3 um fingers) and XRC to the bias. XMREFCAS sits in a p-tap ring of its own above the reference, tied to the main ring by an m1 strap, and is drawn without dummies. The reference's drain strip is now ref_mid, which leaves on m3 under the ring's top edge to the replica's sources, and the old iref column above the reference carries ref_gate. XRCAS is fed from iref by an m3 wire across the top of the rows, so its upper end no longer touches the vdd strap. DRC, LVS and the extraction pass in `signoff run signoff/kagrel_core.toml`, and the two mirror faults were redrawn against this reference.
