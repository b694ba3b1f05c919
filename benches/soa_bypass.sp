* Kagrel bypass mode at 0 dBm: device voltages and gain compression, whole macro in its package
.include benches/kagrel_macro.inc

* TONE
* available power into 50 ohm, on from the first step
.param pin_dbm=-20
.param emf={2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}

* SUPPLY AND PORTS
Vdd supply 0 {vdd}
Vtone tone 0 dc 0 sin(0 {emf} 2.44e9)
Rsource tone port1 50
Rload port2 0 50

* MODE SELECTS
.param bias_level=0 det_level=0 bypass_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SMALL-SIGNAL GAIN
* 20 dB below the judged level, the last 20 periods (8.197 ns) of a 20 ns run
save v(port2)
tran 5p 20n 0 5p
meas tran vrms_small rms v(port2) from=11.803n to=20n

* DEVICE NETS
* read from the netlist that was simulated, as in the soa bench
shell tclsh $ROOT/benches/soa.tcl nets . soa_nets.cir
source soa_nets.cir
remcirc
save $soa_nets

* 0 DBM
alterparam pin_dbm=0
reset
tran 5p 40n 0 5p
wrdata soa_bypass.txt $soa_nets
meas tran vrms_large rms v(port2) from=31.803n to=40n
let compression_db = 20*log10(tran1.vrms_small/vrms_large) + 20
let gain_large_db = 20*log10(2*sqrt(2)*vrms_large/(2*sqrt(2*50*1e-3)))
echo "compression_db = $&compression_db"
echo "gain_0dbm_db = $&gain_large_db"
.endc
.end
