.subckt kagrel_bypass rf_in rf_out drain sel_bypass sel_bypass_n vdd vss

* DC BLOCKS
* The pad sits at M0's gate bias and the tap at vdd/2, so the path is blocked at both ends.
* The input block is small on purpose. Its reactance gives the path the susceptance
* that, with the gate branch, meets the board match in bypass. It is 17 um across and
* 31 um long, the area of a 23 um square, so that the drawing clears the iref strap.
XCIN rf_in path_in sky130_fd_pr__cap_mim_m3_1 W=17 L=31
XCOUT1 path_out rf_out sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCOUT2 path_out rf_out sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* SWITCH
* A tee of two series switches with a shunt at their midpoint. In normal mode the shunt
* grounds the midpoint, because any capacitance from rf_in to the tap shows as S12 near
* 0.7 GHz, where the input is almost reactive, and 3 fF across a single off switch took
* Rollett K from 1.45 to 1.26. Each gate has its own 10 kohm feed, so the gates follow
* the channel at RF and a shared gate node cannot carry the signal round the shunt. The
* path's swing then stays off the select line, whose ripple took the cascode pull-down's
* Vgs to 1.96 V at 0 dBm, and the drive does not move with the signal. The series
* switches are 30 um: at 80 um their junctions put about 2 mS of susceptance on the pad
* through the input block, and S11 of the extracted core in bypass was -7.1 dB at tt.
XMSW1 path_in switch_gate_in path_tee vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6
XRSWITCH1 sel_bypass switch_gate_in vss sky130_fd_pr__res_high_po_0p35 l=10
XMSW2 path_tee switch_gate_out path_mid vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6
XRSWITCH2 sel_bypass switch_gate_out vss sky130_fd_pr__res_high_po_0p35 l=10
XMSHUNT path_tee sel_bypass_n vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2

* SERIES RESISTANCE
* With the switches and the tap, about 190 ohm in series. The board match wants about 4 mS
* at the pad, which M0's gm Ls/Ct gives in normal mode. Less resistance raises the gain and
* spoils S11. 0.6 um is the shortest unit the drawing passes DRC with.
XRPATH1 path_mid path_out vss sky130_fd_pr__res_high_po_5p73 l=0.6
XRPATH2 path_mid path_out vss sky130_fd_pr__res_high_po_5p73 l=0.6

* SWITCH BIAS
* The switch's terminals sit at about vdd/6 in both modes. A level that never moves puts
* no charge through the input block onto M0's gate when the mode changes. The switch keeps
* about 1.3 V of drive in bypass, and in normal mode the tap's 0.5 V swing at -10 dBm input
* takes its source only 0.2 V under the grounded gate.
XRTOPB vdd path_bias vss sky130_fd_pr__res_high_po_0p35 l=150
XRBOTB path_bias vss vss sky130_fd_pr__res_high_po_0p35 l=30
* Without the decoupling the two feeds form a 120 kohm path from rf_in to rf_out, which
* took Rollett K under 1 near 0.7 GHz.
XCBIAS path_bias vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* The input feed must stay far above the pad's 250 ohm, because it stands beside Rb.
XRBIASIN path_bias path_in vss sky130_fd_pr__res_high_po_0p35 l=60
XRBIASOUT path_bias path_out vss sky130_fd_pr__res_high_po_0p35 l=60

* DRAIN HOLD
* In bypass the drain is held at AC ground, which takes the tank off the tap and leaves
* M1 with no drain swing. Ld keeps the drain's DC at vdd. A PMOS from the drain to vdd
* would put its drain junction at zero bias on the drain's swing, and at 400 um its C-V
* bend broke the third-order fit of the model at -30 dBm. So the hold is an NMOS to vss
* behind two MIMs, its drain held at vdd/2, where the junction is reverse biased by
* 0.3 V or more at a -10 dBm input and Vgd stays at 1.5 V or less.
XCHOLD1 drain hold_mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCHOLD2 drain hold_mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XMHOLD hold_mid hold_gate vss vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12
XRHOLD sel_bypass hold_gate vss sky130_fd_pr__res_high_po_0p35 l=10
XRHOLDTOP vdd hold_mid vss sky130_fd_pr__res_high_po_0p35 l=100
XRHOLDBOT hold_mid vss vss sky130_fd_pr__res_high_po_0p35 l=100

.ends kagrel_bypass
