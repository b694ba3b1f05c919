* Kagrel compression, transient gain against input power, normal mode
.include benches/kagrel_macro.inc

* SUPPLY AND PORTS
Vdd supply 0 {vdd}
Vsig sig 0 dc 0 sin(0 {emf} 2.44e9)
.param emf=0.02
Rsource sig port1 50
Rload port2 0 50

* MODE SELECTS
* normal mode: every select low
.param bias_level=0 det_level=0 bypass_level=0

.control
set num_threads=1
save v(port2)

* POWER STEPS
* source emf for -35 to -5 dBm available in 50 ohm, 2.5 dB apart
let pin_dbm = vector(13)*2.5 - 35
let index = 0
while index < 13
  let pin = pin_dbm[index]
  let emf = sqrt(8*50*1e-3*10^(pin/10))
  alterparam emf = $&emf
  reset
  tran 5p 20n 0 5p
  meas tran vrms rms v(port2) from=11.803n to=20n
  let gain = 10*log10(vrms^2/50/1e-3) - pin
  echo "gain_at_$&index = $&gain"
  let index = index + 1
end
.endc
.end
