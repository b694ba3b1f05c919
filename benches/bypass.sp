* Kagrel bypass mode: S-parameters, Rollett K, M0's gate bias and supply power, whole macro in its package
.include benches/kagrel_macro.inc

* SUPPLY AND PORTS
* ports sit at the board side of the two DC blocks
Vdd supply 0 {vdd}
Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

* MODE SELECTS
* normal mode first, for M0's gate; every later analysis runs in bypass
.param bias_level=0 det_level=0 bypass_level=0

.control
set num_threads=1

* GATE BIAS
op
let gate_normal = v(gate)
let vhigh = v(supply)
set high = "$&vhigh"
alterparam bypass_level = $high
reset
op
let gate_bypass = v(gate)
let gate_shift_mv = 1e3*abs(gate_bypass - op1.gate_normal)
let power_mw = -i(Vdd)*$high*1e3
echo "gate_normal_v = $&op1.gate_normal"
echo "gate_bypass_v = $&gate_bypass"
echo "gate_shift_mv = $&gate_shift_mv"
echo "power_mw = $&power_mw"

* IN BAND
sp lin 17 2.40e9 2.48e9
let s21db = db(S_2_1)
let s11db = db(S_1_1)
let s21_min_db = vecmin(s21db)
let s21_max_db = vecmax(s21db)
let s11_db = vecmax(s11db)
echo "s21_min_db = $&s21_min_db"
echo "s21_max_db = $&s21_max_db"
echo "s11_db = $&s11_db"

* STABILITY
sp dec 40 0.1e9 10e9
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let kfactor = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2*mag(S_1_2*S_2_1))
let k_min = vecmin(kfactor)
let delta_max = vecmax(mag(delta))
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
.endc
.end
