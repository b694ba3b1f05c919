* Kagrel detector test-pin level against available input power, whole macro in its package, detector mode
.include benches/kagrel_macro.inc

* TONE
.param emf=0.02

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

* POWER STEPS
* The level is the mean over the last 10 ns of each run, and settle_mv is its change from
* the 10 ns before. Figures are named by the input in dBm below zero (m40 is -40 dBm).
foreach loss 40 35 30 25 20 15 10
  let emf = sqrt(8*50*1e-3*10^(-$loss/10))
  alterparam emf = $&emf
  reset
  tran 5p 80n 0 5p
  meas tran level_early avg v(test_pin) from=60n to=70n
  meas tran level_late avg v(test_pin) from=70n to=80n
  let level_mv = 1000*level_late
  let settle_mv = 1000*(level_late - level_early)
  echo "test_pin_mv_m$loss = $&level_mv"
  echo "settle_mv_m$loss = $&settle_mv"
end
.endc
.end
