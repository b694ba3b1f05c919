.subckt kagrel_lna gate src drain rf_out vdd vss

* INPUT DEVICE
* 90 fingers of 3 um at minimum length: 4.7 mA at about 0.8 V Vgs gives gm/(2 pi Cgg) of
* about 27 GHz, and fingers under 4 um keep the gate resistance to a couple of ohms
XM0 mid gate src vss sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2

* Cex lowers the gate Q so that most of the series inductance can sit off-chip at Q 30;
* 0.34 pF brings Cgs+Cex to the 0.6 pF that the sizing script found quietest
XCEX gate src sky130_fd_pr__cap_mim_m3_1 W=12.85 L=12.85

* CASCODE
* same width as M0 so the shared diffusion can be merged in layout
XM1 drain cas mid vss sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2
* The gate bypass is kept small on purpose. 0.3 pF leaves M1's gate at about -j220 ohm in
* band, which kept Rollett K over 1 at ff_cold where 1.25 pF did not.
XRCAS vdd cas vss sky130_fd_pr__res_high_po_0p69 l=4
XCCAS cas vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* TANK
* Rd in parallel with the Q 8 spiral sets the drain resistance, and with it the gain,
* because the tap itself must stay matched to 50 ohm; 630 ohm, C1 and C2 are the sizing
* script's values for a 50 ohm tap at 15 dB
XRD vdd drain vss sky130_fd_pr__res_high_po_2p85 l=4.28
XC1 drain rf_out sky130_fd_pr__cap_mim_m3_1 W=21.08 L=21.08
XC2 rf_out vss sky130_fd_pr__cap_mim_m3_1 W=16.11 L=16.11

* TAP BIAS
* holds the tap at vdd/2 so the rf_out ESD diodes stay off over the whole swing
XRTOP vdd rf_out vss sky130_fd_pr__res_high_po_0p35 l=20
XRBOT rf_out vss vss sky130_fd_pr__res_high_po_0p35 l=20

* SUPPLY DECOUPLING
* about 21 pF keeps vdd stiff against vss, which is the RF return of the tank and tap
XCDEC1 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC2 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC3 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC4 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC5 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC6 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC7 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC8 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC9 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC10 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC11 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCDEC12 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* SUPPLY SNUBBER
* the decoupling rings with the four supply bonds near 1.1 GHz, which took Rollett K to 0.25;
* 20 pF behind about 7 ohm (the bonds' characteristic impedance) damps that resonance.
* The kit draws res_high_po at 5.73 um at most, so 14 short units make the 7 ohm.
XRSN1 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN2 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN3 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN4 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN5 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN6 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN7 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN8 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN9 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN10 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN11 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN12 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN13 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XRSN14 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.5
XCSN1 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSN2 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSN3 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSN4 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSN5 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSN6 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSN7 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSN8 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSN9 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSN10 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCSN11 snub vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* PARASITICS
* estimated wire loads
CWGATE gate vss 20f
CWSRC src vss 10f
CWMID mid vss 10f
CWDRAIN drain vss 25f
CWTAP rf_out vss 15f

.ends kagrel_lna
