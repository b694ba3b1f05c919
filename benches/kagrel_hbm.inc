.include cells/kagrel_top.spice

* PINS
* 1 rf_in, 2 rf_out, 3 test_pin, 4 iref, 5 vdd, 6 the package ground (vss and src)
.param zap_pin=1 ground_pin=6 zap_kv=2
* gmin of 1e-10 S: with the kit's 1e-12 the negative test-pin zap at ss stalled about 50 ns
* in, with the unpowered bypass buf_4 and inv_2 both on the core (the note "HBM: the
* test-pin zap that stalled at the slow corners"). At 100 V it is 10 nA against amps.
.option method=gear rshunt=1e12 itl4=100 gmin=1e-10

* DISCHARGE NETWORK
* 100 pF at zap_kv through 1.5 kohm and the tester's 7.5 uH, the return on tester ground
CHBM hbm_charge 0 100p ic={1000*zap_kv}
RHBM hbm_charge hbm_r 1.5k
LHBM hbm_r hbm_out 7.5u

* PIN RELAYS
* the zapped pin takes the network, the ground pin the tester ground, and every other
* pin floats on its 1 Gohm leak
RZAP1 hbm_out pin_rf_in {zap_pin == 1 ? 1m : 1g}
RZAP2 hbm_out pin_rf_out {zap_pin == 2 ? 1m : 1g}
RZAP3 hbm_out pin_test {zap_pin == 3 ? 1m : 1g}
RZAP4 hbm_out pin_iref {zap_pin == 4 ? 1m : 1g}
RZAP5 hbm_out pin_vdd {zap_pin == 5 ? 1m : 1g}
RZAP6 hbm_out pin_ground {zap_pin == 6 ? 1m : 1g}
RGND1 pin_rf_in 0 {ground_pin == 1 ? 1m : 1g}
RGND2 pin_rf_out 0 {ground_pin == 2 ? 1m : 1g}
RGND3 pin_test 0 {ground_pin == 3 ? 1m : 1g}
RGND4 pin_iref 0 {ground_pin == 4 ? 1m : 1g}
RGND5 pin_vdd 0 {ground_pin == 5 ? 1m : 1g}
RGND6 pin_ground 0 {ground_pin == 6 ? 1m : 1g}

* BONDS
* as in the bench fixture, with a 1 nH bond on iref and test_pin, and no board
LBG pin_rf_in rf_in 1n
LBO pin_rf_out rf_out 1n
LBT pin_test test_pin 1n
LBI pin_iref iref 1n
LS1 src pin_ground 0.7220n
LS2 src pin_ground 0.7220n
LVDD1 pin_vdd vdd 1n
LVDD2 pin_vdd vdd 1n
LVSS1 vss pin_ground 1n
LVSS2 vss pin_ground 1n
KSRC LS1 LS2 0.4118
KVDD LVDD1 LVDD2 0.4714
KVSS LVSS1 LVSS2 0.4714
CPADIN rf_in 0 100f
CPADOUT rf_out 0 100f
CPADTEST test_pin 0 100f
CPADIREF iref 0 100f

* ON-CHIP PARTS OUTSIDE THE CORE
* the gate trace and M0's gate resistance, and the drain spiral at Q 8
RTRACE rf_in gate_feed 0.1
RGATE gate_feed gate 1.72
LD vdd ld_loss 3.893n
RLD ld_loss drain 7.46

* SELECT BUFFERS
* unpowered, their inputs held at vss as the controller would hold them
XBUFB select_low vss vss vdd vdd sel_bias sky130_fd_sc_hd__buf_2
XBUFD select_low vss vss vdd vdd sel_det sky130_fd_sc_hd__buf_2
XBUFE select_low vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
XBUFY select_low vss vss vdd vdd sel_bypass sky130_fd_sc_hd__buf_4
XINVY select_low vss vss vdd vdd sel_bypass_n sky130_fd_sc_hd__inv_2
RSELECT select_low vss 100

X1 rf_in gate src drain rf_out iref test_pin sel_bias sel_det det_en sel_bypass sel_bypass_n vdd vss kagrel_top
