* Kagrel supply power in each test mode, no tone
.include cells/kagrel_core.spice
.include cells/kagrel_top.spice
.include package/kagrel_package.spice

* SUPPLY AND PORTS
* The bench current is drawn from the same supply inside the fixture, so i(Vdd) counts it.
Vdd supply 0 {vdd}
Rsource port1 0 50
Rload port2 0 50

* MODE SELECTS
* each select from its own static level through its kit buffer; the buffers run on the macro's vdd
Vbias bias_in 0 0
Rbias bias_in bias_drv 100
Vdet det_in 0 0
Rdet det_in det_drv 100
XBUFB bias_drv vss vss vdd vdd sel_bias sky130_fd_sc_hd__buf_2
XBUFD det_drv vss vss vdd vdd sel_det sky130_fd_sc_hd__buf_2
XBUFE det_drv vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2

X1 rf_in gate src drain rf_out iref test_pin sel_bias sel_det det_en vdd vss kagrel_top
XPKG port1 port2 supply rf_in gate src drain rf_out iref test_pin vdd vss kagrel_package

.control
set num_threads=1
save i(Vdd) v(supply)

* NORMAL
tran 50p 200n 0 50p
meas tran idd_normal avg i(Vdd) from=150n to=200n
let vhigh = v(supply)[0]
set high = "$&vhigh"
let power_normal_mw = -idd_normal*$high*1e3

* BIAS MONITOR
alter Vbias dc = $high
tran 50p 200n 0 50p
meas tran idd_bias avg i(Vdd) from=150n to=200n
let power_bias_mw = -idd_bias*$high*1e3

* DETECTOR
alter Vbias dc=0
alter Vdet dc = $high
tran 50p 200n 0 50p
meas tran idd_detector avg i(Vdd) from=150n to=200n
let power_detector_mw = -idd_detector*$high*1e3

let power_mw = max(tran1.power_normal_mw, max(tran2.power_bias_mw, tran3.power_detector_mw))
echo "power_normal_mw = $&tran1.power_normal_mw"
echo "power_bias_mw = $&tran2.power_bias_mw"
echo "power_detector_mw = $&power_detector_mw"
echo "power_mw = $&power_mw"
.endc
.end
