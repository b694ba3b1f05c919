* Kagrel compression, transient gain against input power, normal mode
.include cells/kagrel_core.spice
.include cells/kagrel_top.spice
.include package/kagrel_package.spice

* SUPPLY AND PORTS
Vdd supply 0 {vdd}
Vsig sig 0 dc 0 sin(0 {emf} 2.44e9)
.param emf=0.02
Rsource sig port1 50
Rload port2 0 50

* MODE SELECTS
Vsel sel_in 0 0
Rsel sel_in sel_drv 100
XBUFB sel_drv vss vss vdd vdd sel_bias sky130_fd_sc_hd__buf_2
XBUFD sel_drv vss vss vdd vdd sel_det sky130_fd_sc_hd__buf_2
XBUFE sel_drv vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2

X1 rf_in gate src drain rf_out iref test_pin sel_bias sel_det det_en vdd vss kagrel_top
XPKG port1 port2 supply rf_in gate src drain rf_out iref test_pin vdd vss kagrel_package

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
