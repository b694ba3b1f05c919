* Kagrel supply power in each test mode, no tone
.include benches/kagrel_macro.inc

* SUPPLY AND PORTS
* The bench current is drawn from the same supply inside the fixture, so i(Vdd) counts it.
Vdd supply 0 {vdd}
Rsource port1 0 50
Rload port2 0 50

* MODE SELECTS
* normal mode first; the control section raises each input in turn
.param bias_level=0 det_level=0 bypass_level=0

.control
set num_threads=1
save i(Vdd) v(supply) v(test_pin) v(gate) i(l.xpkg.ls1) i(l.xpkg.ls2)

* NORMAL
tran 50p 200n 0 50p
meas tran idd_normal avg i(Vdd) from=150n to=200n
meas tran pin_normal avg v(test_pin) from=150n to=200n
meas tran bond1_normal avg i(l.xpkg.ls1) from=150n to=200n
meas tran bond2_normal avg i(l.xpkg.ls2) from=150n to=200n
let vhigh = v(supply)[0]
set high = "$&vhigh"
let power_normal_mw = -idd_normal*$high*1e3

* BIAS MONITOR
* Each mode is parsed afresh. After an alter of the select source, the transient started
* from a state that was not the mode's DC solution, and M0's gate, behind Rb, was still
* settling at 200 ns.
alterparam bias_level = $high
reset
tran 50p 200n 0 50p
meas tran idd_bias avg i(Vdd) from=150n to=200n
meas tran pin_bias avg v(test_pin) from=150n to=200n
meas tran gate_bias avg v(gate) from=150n to=200n
meas tran bond1_bias avg i(l.xpkg.ls1) from=150n to=200n
meas tran bond2_bias avg i(l.xpkg.ls2) from=150n to=200n
let power_bias_mw = -idd_bias*$high*1e3

* DETECTOR
alterparam bias_level = 0
alterparam det_level = $high
reset
tran 50p 200n 0 50p
meas tran idd_detector avg i(Vdd) from=150n to=200n
meas tran pin_detector avg v(test_pin) from=150n to=200n
let power_detector_mw = -idd_detector*$high*1e3

let power_mw = max(tran1.power_normal_mw, max(tran2.power_bias_mw, tran3.power_detector_mw))
echo "power_normal_mw = $&tran1.power_normal_mw"
echo "power_bias_mw = $&tran2.power_bias_mw"
echo "power_detector_mw = $&power_detector_mw"
echo "power_mw = $&power_mw"

* TEST PIN IN EACH MODE
* the bias monitor is read against M0's DC gate voltage, which is what it reports
let pin_normal_mv = 1e3*tran1.pin_normal
let pin_bias_error_mv = 1e3*abs(tran2.pin_bias - tran2.gate_bias)
let pin_detector_mv = 1e3*pin_detector
echo "pin_normal_mv = $&pin_normal_mv"
echo "pin_bias_error_mv = $&pin_bias_error_mv"
echo "pin_detector_mv = $&pin_detector_mv"

* M0 WHILE THE BIAS IS READ
* M0's current is read where it leaves through its own source bonds
let m0_normal = tran1.bond1_normal + tran1.bond2_normal
let m0_bias = tran2.bond1_bias + tran2.bond2_bias
let m0_shift_pct = 100*abs(m0_bias - m0_normal)/abs(m0_normal)
echo "m0_shift_pct = $&m0_shift_pct"
.endc
.end
