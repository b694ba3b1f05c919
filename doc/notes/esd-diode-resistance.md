# Series resistance of the ESD diodes

The hbm decks give every ESD diode the resistance of the well or substrate between its junction and its tap ring, worked from the drawing. This note gives the working and what the kit's models do without it.

## What the kit's models carry

The plan assumed that the kit's junctions have no series resistance and run on the 0.33 ohm line of ijthsfwd above 0.1 A. We ran the pad's PMOS alone in ngspice, forward from its drain with gate, source and body on one rail (`make esd-diode`, `doc/runs/esd_diode.txt`), and found otherwise:

- The nfet_01v8 and pfet_01v8 models use rbodymod 1, with rbdb, rbsb, rbpd, rbps and rbpb of 50 ohm each. Each instance therefore has 33 ohm between its drain junction and its body terminal, whatever its size.
- The junctions sit behind the kit's drain resistance, rsh times nrd (about 215 ohm um over W for the pfet and 62 ohm um over W for the nfet).
- The pad's PMOS as one instance of 48 um (the schematic) reaches 45.6 V at 1.3 A. As six instances of 8 um (the extraction) it reaches 13.4 V. With the body network shorted it reaches 7.3 V, set by the drain resistance.

The body network is a fixed small-signal network, so its share depends on how many instances the netlist happens to split a device into. The hbm decks take it out of the ESD devices and put the drawn well resistance in its place: rbdb and rbsb are set to the device's share of the resistance below, rbpd and rbps are opened (1e9 ohm), and rbpb keeps the kit's value so that the channel still sees its body. The kit's drain resistance stays. Every other MOS keeps the kit's network.

## Sheet figures

The figures are from the SkyWater SKY130 PDK documentation, section Parasitic Layout Extraction, table Resistance Values:

| Layer | Sheet resistance |
|---|---|
| Nwell | 1700 ohm/sq |
| Pwell (in deep nwell) | 3050 ohm/sq |

The table has no figure for the p-type substrate under the NMOS devices. We use its only p-type well figure, which overstates the resistance, because the substrate under a device without deep n-well is deeper than an isolated p-well.

## Working from the drawing

Each ESD device sits in its own tap ring, 1 um from its diffusion on three sides and 1.5 um on the fourth. We take the well under the device as flooded by the forward current, so the resistance is that of the well strip between the diffusion's edge and the ring, the sheet figure times the gap over the facing length, all sides in parallel. That is the usual diode on-resistance working (sheet times anode-to-cathode spacing over the facing width). It leaves out conductivity modulation of the gap itself and the vertical PNP of the PMOS, so it overstates the resistance.

| Device | Diffusion | Facing length over gap | Resistance | Times width (hbm.tcl) |
|---|---|---|---|---|
| pad PMOS, 6 fingers of 8 um | 12.24 x 8 um | 28.24 um at 1 um, 12.24 um at 1.5 um: 36.4 | 1700 / 36.4 = 46.7 ohm | 2242 ohm um over 48 um |
| pad NMOS, 6 fingers of 8 um | 12.24 x 8 um | 36.4 | 3050 / 36.4 = 83.8 ohm | 4022 ohm um over 48 um |

The same pads guard rf_in, rf_out, iref and test_pin. A netlist instance of width w gets the figure times width over w, so the six extracted fingers of 8 um in parallel give the same 46.7 ohm as the schematic's one instance of 48 um.

The clamps' drain junctions face the substrate and conduct only when vss is driven above vdd. They are worked the same way with the p-type figure:

| Device | Diffusion | Facing length over gap | Resistance | Times width (hbm.tcl) |
|---|---|---|---|---|
| grounded-gate clamp, 20 ballasted fingers of 10 um | 40.8 x 10 um | 60.8 um at 1 um, 40.8 um at 1.5 um: 88.0 | 3050 / 88.0 = 34.7 ohm | 6932 ohm um over 200 um |
| RC clamp's XMC, 200 fingers of 12 um | 96.3 x 12 um | 12 um at 1.2 and 1.9 um, 96.3 um at 1.8 and 1.6 um: 130.0 | 3050 / 130.0 = 23.5 ohm | 56310 ohm um over 2400 um |

## What follows

At the 1.2 A peak, the PMOS's 47 ohm and the kit's drain resistance put an RF pad about 60 V above vss with vdd held by the clamp, and the NMOS's 84 ohm puts it about 90 V below vss (the hbm benches). No drawing of the present pads brings that near the gate oxide's breakdown. A diode of resistance R and capacitance C, drawn as stripes with taps between them at the minimum spacing, has an R·C of roughly 1700 ohm/sq times 0.5 um times 0.7 fF/um over 2, about 0.3 ohm pF, so 2 ohm costs about 150 fF for each diode and 300 fF for the pair. The input match absorbs 121 fF today. A pad that holds M0's gate within a few volts at 2 kV by this working needs the match to absorb about twice the pad capacitance, which is a resize of the input network (sizing script, cell, fixture and layout) and is not done here.
