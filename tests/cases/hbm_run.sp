* run at tt, unpowered
.include cells.spice
X1 rf_in gate src iref test_pin select vdd vss kagrel_top
XPROBE iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
tran 1n 3n
.endc
.end
