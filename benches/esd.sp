* Kagrel ESD cells: supply clamp capacitance and leakage
Vdd vdd 0 dc {vdd} ac 1
X1 vdd 0 kagrel_esd_clamp
.control
set num_threads=1
op
let leak = -i(Vdd)*1e9
echo "clamp_leak_na = $&leak"
ac lin 1 2.44e9 2.44e9
let cap = -imag(i(Vdd))/(2*pi*2.44e9)*1e15
echo "clamp_cap_ff = $&cap"
.endc
.end
