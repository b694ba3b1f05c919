* Kagrel core S-parameters in its package, no detector, mux or test-pin pad
.include package/kagrel_package.spice

* SUPPLY AND PORTS
* ports sit at the board side of the two DC blocks
Vdd supply 0 {vdd}
Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

* normal mode, the bypass selects at their rails
X1 rf_in gate src drain rf_out iref vb vss vdd vdd vss kagrel_core
XPKG port1 port2 supply rf_in gate src drain rf_out iref test_pin vdd vss kagrel_package

.control
set num_threads=1
.endc

* IN BAND AND STABILITY
.include benches/kagrel_sparam_rows.inc
.end
