.subckt kagrel_esd_clamp vdd vss

* GROUNDED-GATE CLAMP
* 200 um in 20 fingers at L 0.5 um: wide enough to carry the HBM current in snapback,
* long enough that its off-state leakage stays in the nanoamps at ff_hot
XMC vdd vss vss vss sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=20 ad=58 as=58 pd=211.6 ps=231.6

.ends kagrel_esd_clamp
