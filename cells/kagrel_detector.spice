.subckt kagrel_detector rf_out drain det_en det_out vdd vss

* ENABLE
* minimum inverter, it drives two small gates
XMINVN en_b det_en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINVP en_b det_en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS REFERENCE
* switch wide enough to drop only millivolts at 10 uA
XMSW ref_top en_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 120 kohm in all sets 6 to 11 uA over the corners
XRA ref_top gbias vss sky130_fd_pr__res_high_po W=0.35 L=85
* the drop across RB lifts the follower's gate above the mirror's, so the tail keeps
* 0.25 V or more of drain headroom at ss_cold
XRB gbias nref vss sky130_fd_pr__res_high_po W=0.35 L=40
* one fifth of the tail in the same 2 um by 1 um fingers, so the pair matches
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
* holds the follower's gate at vss while disabled, so nothing conducts
XMOFF gbias en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SQUARE-LAW FOLLOWER
* The follower senses the drain and rf_out is left open. A grounded-bulk follower gives
* only 1/n of the gate-referred rectified voltage, and the tap's swing leaves about
* 23 mV of rise at ss_hot with S21 at its limit.
* 200 fF is ten times the follower's gate load, so the drain sees about 25 fF
XCC drain dgate sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* 50 kohm is large against the 330 ohm of XCC at 2.44 GHz
XRG gbias dgate vss sky130_fd_pr__res_high_po W=0.35 L=50
* 20 um at 30 to 55 uA keeps the device in moderate inversion with a small gate load
XMDET vdd dgate det_out vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32
* five times the reference
XMTAIL det_out nref vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=10 ad=5.8 as=5.8 pd=25.8 ps=29.8
* 1 pF grounds the source at 2.44 GHz and puts the corner at 100 to 250 MHz with 1/gm
XCS det_out vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* PARASITICS
* estimated wire loads
CWDRAIN drain vss 5f
CWGATE dgate vss 3f
CWOUT det_out vss 5f
CWBIAS gbias vss 3f

.ends kagrel_detector
