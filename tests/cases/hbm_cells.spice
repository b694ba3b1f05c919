* The cells of bench hbm_iref
* core
.subckt core rf_in gate src iref vdd vss
X0 mid gate src vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15
X9 src gate mid vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15
X1 rf_in vss vss vss sky130_fd_pr__nfet_01v8 ad=10 pd=10.5 as=2.3 ps=16.6 w=8 l=0.5
X2 vss vss rf_in vss sky130_fd_pr__nfet_01v8 ad=2.3 pd=16.6 as=10 ps=10.5 w=8 l=0.5
X3 vdd vdd rf_in vdd sky130_fd_pr__pfet_01v8 ad=2.3 pd=16.6 as=10 ps=10.5 w=8 l=0.5
X4 vdd vss vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=2.9 ps=20.6 w=10 l=0.5
X5 vdd trigger vss vss sky130_fd_pr__nfet_01v8 ad=1.7 pd=12.3 as=3.5 ps=24.6 w=12 l=0.18
X6 iref vss vss vss sky130_fd_pr__nfet_01v8 ad=10 pd=10.5 as=2.3 ps=16.6 w=8 l=0.5
X7 iref vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=10 pd=10.5 as=2.3 ps=16.6 w=8 l=0.5
X8 trigger iref vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
XC trigger vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends core

* pad
.subckt pad pad vdd vss
XMN pad vss vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=6 ad=60 as=13.9 pd=63 ps=67.5
XMP pad vdd vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=6 ad=60 as=13.9 pd=63 ps=67.5
.ends pad

* kagrel_top
.subckt kagrel_top rf_in gate src iref test_pin select vdd vss
XCORE rf_in gate src iref vdd vss core
XPAD test_pin vdd vss pad
XMUX test_pin select tap vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.15
.ends kagrel_top
