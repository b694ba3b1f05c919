.include cells/kagrel_top.spice
.include package/kagrel_package.spice

* SELECT BUFFERS
* the controller's kit buffers, on the macro's vdd; benches drive bias_drv, det_drv, enable_drv and bypass_drv
XBUFB bias_drv vss vss vdd vdd sel_bias sky130_fd_sc_hd__buf_2
XBUFD det_drv vss vss vdd vdd sel_det sky130_fd_sc_hd__buf_2
XBUFE enable_drv vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
* bypass_drv comes from the AGC through the controller's buffer and inverter
XBUFY bypass_drv vss vss vdd vdd sel_bypass sky130_fd_sc_hd__buf_4
XINVY bypass_drv vss vss vdd vdd sel_bypass_n sky130_fd_sc_hd__inv_2

X1 rf_in gate src drain rf_out iref test_pin sel_bias sel_det det_en sel_bypass sel_bypass_n vdd vss kagrel_top
XPKG port1 port2 supply rf_in gate src drain rf_out iref test_pin vdd vss kagrel_package
