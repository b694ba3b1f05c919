.subckt kagrel_esd_pad pad vdd vss

* PAD TO VSS
* off NMOS, six 8 um fingers at L 0.5 um, drains on the pad; each of the three drain strips
* is drawn 2.5 um long as ballast so that snapback spreads over every finger, which also
* makes the drain junction about three quarters of the pad's 120 fF
XMN pad vss vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=6 ad=60 as=13.92 pd=63 ps=67.5

* PAD TO VDD
* off PMOS with the same drains; their junction to the n-well is the up-going diode
XMP pad vdd vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=6 ad=60 as=13.92 pd=63 ps=67.5

.ends kagrel_esd_pad
