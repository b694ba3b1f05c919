.include cells/kagrel_top.spice
.include package/kagrel_package.spice

* MODE SELECTS
* each bench sets bias_level and det_level; the buffers run on the macro's vdd as the
* controller's will
Vbias bias_in 0 {bias_level}
Rbias bias_in bias_drv 100
Vdet det_in 0 {det_level}
Rdet det_in det_drv 100
XBUFB bias_drv vss vss vdd vdd sel_bias sky130_fd_sc_hd__buf_2
XBUFD det_drv vss vss vdd vdd sel_det sky130_fd_sc_hd__buf_2
XBUFE det_drv vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2

X1 rf_in gate src drain rf_out iref test_pin sel_bias sel_det det_en vdd vss kagrel_top
XPKG port1 port2 supply rf_in gate src drain rf_out iref test_pin vdd vss kagrel_package
