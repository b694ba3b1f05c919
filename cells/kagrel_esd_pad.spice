.subckt kagrel_esd_pad pad vdd vss

* PAD TO VSS
* off NMOS, ten 10 um fingers with five drain strips on the pad; L 0.5 um delays snapback,
* and 100 um brings the pair to about 120 fF at mid-rail
XMN pad vss vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=105.8 ps=125.8

* PAD TO VDD
* off PMOS with the same drain; its n-well junction is the up-going diode
XMP pad vdd vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=10 ad=29 as=29 pd=105.8 ps=125.8

.ends kagrel_esd_pad
