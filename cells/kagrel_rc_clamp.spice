.subckt kagrel_rc_clamp vdd vss

* TIMER
* About 650 kohm into 1.8 pF, 1.17 us at tt and 0.89 to 1.50 us over the corners, so the
* clamp holds on through the whole 150 ns decay of a 2 kV discharge. A 20 us supply ramp
* leaves sense only about 0.1 V behind vdd, so power-up never turns the clamp on.
XRT1 vdd rc1 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT2 rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT3 rc2 rc3 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT4 rc3 rc4 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT5 rc4 rc5 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT6 rc5 rc6 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT7 rc6 rc7 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT8 rc7 rc8 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT9 rc8 rc9 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT10 rc9 rc10 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT11 rc10 rc11 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT12 rc11 rc12 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT13 rc12 rc13 vss sky130_fd_pr__res_high_po_0p35 l=45
XRT14 rc13 sense vss sky130_fd_pr__res_high_po_0p35 l=45
XCT sense vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* TRIGGER
* Three inverters, so a low sense drives the clamp's gate high. The pfets are at L 0.25,
* because at 0.15 the last one leaked 5 uA through the on nfet at ff_hot.
XMP1 n1 sense vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 n1 sense vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XMP3 gate n2 vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=0.25 nf=6 ad=8.7 as=11.6 pd=62.9 ps=83.9
XMN3 gate n2 vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=45.8 ps=68.7

* CLAMP
* 2400 um carries the 1.2 A peak of a 2 kV discharge at about 2.3 V from vdd to vss, and
* leaks about 40 nA at ff_hot
XMC vdd gate vss vss sky130_fd_pr__nfet_01v8 W=2400 L=0.18 nf=200 ad=360 as=363.48 pd=2460 ps=2484.58

.ends kagrel_rc_clamp
