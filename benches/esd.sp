* Kagrel ESD cells: supply clamps and rf_in pad, capacitance at 2.44 GHz and leakage
Vdd vdd 0 dc {vdd} ac 1
X1 vdd 0 kagrel_esd_clamp

* RC-TRIGGERED CLAMP
* leakage at the highest supply whatever the corner, its timer settled
Vhigh rail_high 0 {1.98 + 0}
X3 rail_high 0 kagrel_rc_clamp

* PAD AT THE GATE BIAS
* rf_in sits near M0's gate voltage, so the pad diodes are measured at 0.8 V
Vpad pad 0 dc 0.8 ac 1
Vrail rail 0 {vdd}
X2 pad rail 0 kagrel_esd_pad

.control
set num_threads=1
op
let leak = -i(Vdd)*1e9
let rc_leak = -i(Vhigh)*1e6
echo "clamp_leak_na = $&leak"
echo "rc_clamp_leak_ua = $&rc_leak"
ac lin 1 2.44e9 2.44e9
let cap = -imag(i(Vdd))/(2*pi*2.44e9)*1e15
let pad_cap = -imag(i(Vpad))/(2*pi*2.44e9)*1e15
echo "clamp_cap_ff = $&cap"
echo "pad_cap_ff = $&pad_cap"
.endc
.end
