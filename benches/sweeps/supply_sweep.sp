* Kagrel M0 current at the lowest, typical and highest supply, whole macro in its package, normal mode
.include benches/kagrel_macro.inc

* SUPPLY AND PORTS
.param supply_level={vdd}
Vdd supply 0 {supply_level}
Rsource port1 0 50
Rload port2 0 50

* MODE SELECTS
* normal mode: every select low
.param bias_level=0 det_level=0 bypass_level=0

.control
set num_threads=1

* SUPPLY STEPS
* Each supply is parsed afresh, so every operating point starts from its own DC
* solution. M0's current is read where it leaves through its own source bonds.
alterparam supply_level = 1.62
reset
op
let m0_id_ma = 1e3*(@l.xpkg.ls1[i] + @l.xpkg.ls2[i])
echo "m0_id_ma_1v62 = $&m0_id_ma"
* the chip's 100 uA source on vdd needs 0.25 V across it
let iref_headroom_v = v(vdd) - v(iref)
echo "iref_headroom_v = $&iref_headroom_v"

alterparam supply_level = 1.8
reset
op
let m0_id_ma = 1e3*(@l.xpkg.ls1[i] + @l.xpkg.ls2[i])
echo "m0_id_ma_1v80 = $&m0_id_ma"

alterparam supply_level = 1.98
reset
op
let m0_id_ma = 1e3*(@l.xpkg.ls1[i] + @l.xpkg.ls2[i])
echo "m0_id_ma_1v98 = $&m0_id_ma"

* CHANGE OVER THE RANGE
let m0_change_pct = 100*(op3.m0_id_ma - op1.m0_id_ma)/op2.m0_id_ma
echo "m0_change_pct = $&m0_change_pct"
.endc
.end
