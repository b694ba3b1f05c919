* Kagrel S-parameters and Rollett K, whole macro in its package, normal mode
.include benches/kagrel_macro.inc

* SUPPLY AND PORTS
* ports sit at the board side of the two DC blocks
Vdd supply 0 {vdd}
Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

* MODE SELECTS
* normal mode: every select low
.param bias_level=0 det_level=0 bypass_level=0

.control
set num_threads=1

* BIAS
* M0's current is read where it leaves through its own source bonds
op
let m0_id_ma = 1e3*(@l.xpkg.ls1[i] + @l.xpkg.ls2[i])
echo "m0_id_ma = $&m0_id_ma"
.endc

* IN BAND AND STABILITY
.include benches/kagrel_sparam_rows.inc
.end
