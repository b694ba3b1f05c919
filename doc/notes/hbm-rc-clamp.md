# HBM check and the RC-triggered clamp

The hbm benches zap the unpowered macro in its package with the JS-001 network (100 pF at 2 kV, 1.5 kohm, 7.5 uH) over 1 us, 20 zaps in five decks of four. The fixture (`benches/kagrel_hbm.inc`) keeps the bonds of the bench fixture, adds a 1 nH bond on iref and test_pin, and drops the board. The zapped pin takes the network through a relay of 1 mohm, the ground pin goes to the tester's ground, and every other pin floats on 1 Gohm. `benches/hbm.tcl` finds the ESD devices in the simulated netlist, gives each the well resistance of the note "Series resistance of the ESD diodes", and reads each zap's waveforms for the figures.

## Without the RC clamp

### Symptom

On the design before this work (`doc/runs/hbm_before_rc_clamp.txt`), the positive zaps to vss lifted vdd to 21.6 to 45.9 V and put 91.2 V on M0's gate in the rf_in zap. The positive iref zap lifted the pin to 1.4 kV.

### Cause

The kit's nfet_01v8 has no parasitic bipolar, so the grounded-gate clamp never snaps back and conducts only in drain breakdown, behind the substrate resistance. iref had no ESD device, and the reference's only junctions sit behind XRC.

### Fix

- An RC-triggered clamp (kagrel_rc_clamp) stands beside the grounded-gate clamp: 650 kohm of res_high_po into a 30 um MIM (1.17 us at tt), three inverters, and an NMOS of 2400 um at L 0.18 across the supply. It holds vdd to 2.46 V at worst over the vdd zaps, and to 2.4 V or less in every positive zap to vss.
- iref has the RF pins' ESD pad. Its positive zap to vss now puts 2.7 V on M0's gate, and the pin sits 60 V above vss at peak current, set by the pad's own well resistance.

## Clamp leakage

### Symptom

The first trigger leaked 5.4 uA at ff_hot and 1.98 V, over the 5 uA row (an operating point of the cell alone at 1.98 V, run with signoff sim on a scratch deck during the design and not kept).

### Cause

Its last inverter's PMOS (120 um at L 0.15) was off, and its subthreshold current ran to vss through the on NMOS. The clamp NMOS itself leaked 37 nA.

### Fix

The inverter PMOS devices are at L 0.25 and the last is 60 um. The clamp leaks 0.039 uA at ff_hot, and it still holds vdd to 2.46 V over the vdd zaps.

## Convergence of the zaps

### Symptom

The first decks, run with signoff sim at tt during the design, stopped with "timestep too small", first at 4 ns on the internal body node of an ESD device, and later near 100 ns on internal nodes of mux and buffer devices, which see tens of volts across reversed supplies.

### Cause

Opening all five of the kit's body resistors left the channel's own body node floating. The later stops came from nodes of the kit's models that reach breakdown with nothing else to hold them.

### Fix

The decks open only rbpd and rbps, set rbdb and rbsb to the drawn well resistance, and keep rbpb, so the channel still sees its body. The fixture runs with gear integration, a 1 Tohm shunt on every node (rshunt) and 100 iterations a time point (itl4). Every zap then runs at all five corners.
