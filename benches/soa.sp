* Kagrel device voltages at -10 dBm, whole macro in its package, normal and detector mode
.include benches/kagrel_macro.inc

* TONE
* available power into 50 ohm, on from the first step so that the start is judged too
.param pin_dbm=-10
.param emf={2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}

* SUPPLY AND PORTS
Vdd supply 0 {vdd}
Vtone tone 0 dc 0 sin(0 {emf} 2.44e9)
Rsource tone port1 50
Rload port2 0 50

* MODE SELECTS
* normal mode first, then detector mode with sel_det and det_en high
.param detector_mode=0
.param bias_level=0 det_level={detector_mode*vdd} bypass_level=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DEVICE NETS
* The MOS devices, and so the nets to save, are read from the netlist that was simulated,
* which is the schematic or the extraction. source loads the list as a circuit of its own,
* which remcirc then drops.
shell tclsh $ROOT/benches/soa.tcl nets . soa_nets.cir
source soa_nets.cir
remcirc
save $soa_nets

* In both modes at every corner, a 120 ns run reaches its highest figure within 30 ns,
* mostly at the tone's start, so 40 ns runs hold it

* NORMAL MODE
tran 5p 40n 0 5p
wrdata soa_normal.txt $soa_nets

* DETECTOR MODE
alterparam detector_mode=1
reset
tran 5p 40n 0 5p
wrdata soa_detector.txt $soa_nets
.endc
.end
