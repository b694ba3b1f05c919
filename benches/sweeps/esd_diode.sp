* Kagrel pad PMOS forward at ESD currents: one instance, six fingers, and the body network shorted
Vrail rail 0 0
Ione 0 one dc 0
Isix 0 six dc 0
Ishort 0 short dc 0
Vunused unused 0 {vdd}
Runused unused 0 1meg

* AS THE SCHEMATIC
X1 one rail rail rail sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=6 ad=60 as=13.92 pd=63 ps=67.5

* AS THE EXTRACTION
X2 six rail rail rail sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=10 as=2.32 pd=10.5 ps=16.58
X3 six rail rail rail sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=10 as=2.32 pd=10.5 ps=16.58
X4 six rail rail rail sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=10 as=2.32 pd=10.5 ps=16.58
X5 six rail rail rail sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=10 as=2.32 pd=10.5 ps=16.58
X6 six rail rail rail sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=10 as=2.32 pd=10.5 ps=16.58
X7 six rail rail rail sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=10 as=2.32 pd=10.5 ps=16.58

* BODY NETWORK SHORTED
X8 short rail rail rail sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=6 ad=60 as=13.92 pd=63 ps=67.5

.control
set num_threads=1
alter m.x8.msky130_fd_pr__pfet_01v8 rbdb = 0.01
alter m.x8.msky130_fd_pr__pfet_01v8 rbpd = 1e9
dc Ione 0.1 1.3 0.1
meas dc one_v find v(one) at=1.3
echo "one_v = $&one_v"
dc Isix 0.1 1.3 0.1
meas dc six_v find v(six) at=1.3
echo "six_v = $&six_v"
dc Ishort 0.1 1.3 0.1
meas dc short_v find v(short) at=1.3
echo "short_v = $&short_v"
.endc
.end
