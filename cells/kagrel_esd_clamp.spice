.subckt kagrel_esd_clamp vdd vss

* GROUNDED-GATE CLAMP
* 200 um in 20 fingers at L 0.5 um: wide enough to carry the HBM current in snapback,
* long enough that its off-state leakage stays in the nanoamps at ff_hot.
* Drawn like the pad devices, each of the ten drain strips 2.5 um long with its contact
* in the middle as ballast, so that snapback spreads over every finger. The diffusion
* is the drawn strips, each perimeter taken all round: ten drains of 2.5 um, nine inner
* sources of 0.58 um and two outer ones of 0.29 um, all 10 um long.
XMC vdd vss vss vss sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=20 ad=250 as=58 pd=250 ps=231.6

.ends kagrel_esd_clamp
