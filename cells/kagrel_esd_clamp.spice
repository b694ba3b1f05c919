.subckt kagrel_esd_clamp vdd vss

* GROUNDED-GATE CLAMP
* 200 um in 20 fingers at L 0.5 um: wide enough to carry the HBM current in snapback,
* long enough that its off-state leakage stays in the nanoamps at ff_hot
XMC vdd vss vss vss sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

.ends kagrel_esd_clamp
