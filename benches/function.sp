* Kagrel transient gain, whole macro on a -30 dBm 2.44 GHz tone, normal mode after the controller's reset
.include benches/kagrel_controller.inc

* SUPPLY AND PORTS
* 20 mV of source emf in 50 ohm is -30 dBm available
Vdd supply 0 {vdd}
Vsig sig 0 dc 0 sin(0 0.02 2.44e9)
Rsource sig port1 50
Rload port2 0 50

* TESTER PATTERN
* reset only, so the controller holds normal mode
.model tester_pattern d_source(input_file="$ROOT/tests/cases/function_tester.txt")
Apattern [pattern_data pattern_load pattern_reset] tester_pattern

.control
set num_threads=1
save v(port2)
tran 5p 30n 0 5p

* WINDOWS
* two windows of 20 periods each (8.197 ns) at the end of the run; their gains must agree
meas tran vrms_early rms v(port2) from=13.607n to=21.803n
meas tran vrms_late rms v(port2) from=21.803n to=30n
let gain_db = 10*log10(vrms_late^2/50/1e-6)
let settle_db = 20*log10(vrms_late/vrms_early)
echo "gain_db = $&gain_db"
echo "settle_db = $&settle_db"
.endc
.end
