* Kagrel detector rise, whole macro in its package, detector mode
.include benches/kagrel_macro.inc

* TONE
* available power into 50 ohm, stepped from -30 to -20 dBm between the two runs
.param step=0
.param pin_dbm={-30+10*step}
.param emf={2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}

* SUPPLY AND PORTS
Vdd supply 0 {vdd}
Vtone tone 0 dc 0 sin(0 {emf} 2.44e9)
Rsource tone port1 50
Rload port2 0 50

* MODE SELECTS
* detector mode: sel_det and det_en high, sel_bias low
.param bias_level=0 det_level={vdd} bypass_level=0

.control
set num_threads=1
save v(test_pin)

* Each level settles within 40 ns of the tone's start at every corner, so 60 ns runs give
* two 10 ns windows after it

* LOW LEVEL
tran 5p 60n 0 5p
meas tran low_early avg v(test_pin) from=40n to=50n
meas tran low_late avg v(test_pin) from=50n to=60n
let settle_low_mv = 1000*(low_late - low_early)
set low_late = "$&low_late"
set settle_low_mv = "$&settle_low_mv"

* HIGH LEVEL
alterparam step=1
reset
tran 5p 60n 0 5p
meas tran high_early avg v(test_pin) from=40n to=50n
meas tran high_late avg v(test_pin) from=50n to=60n
let settle_high_mv = 1000*(high_late - high_early)
let rise_mv = 1000*(high_late - $low_late)

echo "rise_mv = $&rise_mv"
echo "settle_low_mv = $settle_low_mv"
echo "settle_high_mv = $&settle_high_mv"
.endc
.end
