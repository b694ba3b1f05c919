* Kagrel power-up, supply ramped from 0 V to the corner's supply in 20 us, supply clamp current
.include benches/kagrel_macro.inc

* SUPPLY AND PORTS
Vdd supply 0 pwl(0 0 20u {vdd})
Rsource port1 0 50
Rload port2 0 50
.param bias_level=0 det_level=0 bypass_level=0

.control
set num_threads=1

* CLAMP DEVICES
* hbm.tcl reads the simulated netlist for the grounded-gate and RC-triggered clamps and
* writes their current as one expression
shell tclsh $ROOT/benches/hbm.tcl clamps . powerup_clamps.cir
source powerup_clamps.cir
remcirc
save i(Vdd) $clamp_saves

tran 20n 30u 0 20n
let clamp = $clamp_current
meas tran clamp_at avg clamp from=24.9u to=25.1u
meas tran settled avg i(Vdd) from=28u to=30u
meas tran ramp_peak min i(Vdd) from=0 to=20u
meas tran clamp_ramp_peak max clamp from=0 to=20u
let clamp_ua = 1e6*abs(clamp_at)
let ramp_ma = 1e3*(settled - ramp_peak)
let settled_ma = -1e3*settled
let clamp_ramp_ma = 1e3*clamp_ramp_peak
echo "clamp_ua = $&clamp_ua"
echo "ramp_ma = $&ramp_ma"
echo "settled_ma = $&settled_ma"
echo "clamp_ramp_ma = $&clamp_ramp_ma"
.endc
.end
