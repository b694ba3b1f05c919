* Kagrel core S-parameters in its package, no detector, mux or test-pin pad
.include package/kagrel_package.spice

* SUPPLY AND PORTS
* ports sit at the board side of the two DC blocks
Vdd supply 0 {vdd}
Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

X1 rf_in gate src drain rf_out iref vb vdd vss kagrel_core
XPKG port1 port2 supply rf_in gate src drain rf_out iref test_pin vdd vss kagrel_package

.control
set num_threads=1

* IN BAND
sp lin 17 2.40e9 2.48e9
let s21db = db(S_2_1)
let s11db = db(S_1_1)
let s21_db = vecmin(s21db)
let s11_db = vecmax(s11db)
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"

* STABILITY
sp dec 40 0.1e9 10e9
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let kfactor = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2*mag(S_1_2*S_2_1))
let k_min = vecmin(kfactor)
echo "k_min = $&k_min"
.endc
.end
