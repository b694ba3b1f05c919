.subckt kagrel_lna gate src drain rf_out cas_bias sel_bypass vdd vss

* INPUT DEVICE
* 90 fingers of 3 um at minimum length: 4.65 mA at about 0.83 V Vgs gives gm/(2 pi Cgg) of
* about 25 GHz, and fingers under 4 um keep the gate resistance to a couple of ohms.
* Diffusion as drawn: 0.33 um strips between gates and 0.31 um at the outer end, mid on
* the even strips. The strip shared with M1 is counted here only.
XM0 mid gate src vss sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=45.48 as=44.55 pd=306.32 ps=299.7

* Cex lowers the gate Q so that most of the series inductance can sit off-chip at Q 30.
* 0.27 pF brings Cgs+Cex to 0.54 pF, the sizing script's quietest input with gm Ls/Ct
* at 50 ohm.
XCEX gate src sky130_fd_pr__cap_mim_m3_1 W=11.62 L=11.62

* CASCODE
* same width as M0 and drawn in line with it, so M0's last mid strip is M1's first
XM1 drain cas mid vss sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=44.55 as=44.49 pd=299.7 ps=299.66
* The gate bypass is small and damped on purpose. A plain bypass lets M1's gate ring with
* the vss bonds, and the extracted core fell to Rollett K of 0.01 to 0.69 near 5.3 GHz.
* 400 ohm in series with 0.3 pF holds the gate resistive above the band.
* M1's gate is fed from the iref pin (cas_bias), which the bias cell's replica sets, not
* from vdd. XRCAS is about 8 kohm so that the pin, whose capacitance is the external
* source's, stays off the gate. A stiff capacitor on the pin turns XRCAS into a second,
* undamped bypass.
XRCAS cas_feed cas vss sky130_fd_pr__res_high_po_0p69 l=16

* BYPASS CUT-OFF
* In bypass M1's feed is opened and its gate pulled to vss, so the iref pin and the
* reference keep their levels and M0's gate keeps its bias. With the feed left on, the
* pull-down would draw more than the 100 uA source gives and starve the reference.
XMFEED cas_feed sel_bypass cas_bias vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMCASOFF cas sel_bypass vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XRDAMP cas cas_bypass vss sky130_fd_pr__res_high_po_2p85 l=2.25
XCCAS cas_bypass vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* TANK
* Rd in parallel with the Q 8 spiral sets the drain resistance, and with it the gain,
* because the tap itself must stay matched to 50 ohm. 822 ohm and C1 are the sizing
* script's values for a 50 ohm tap at 13.8 dB. The tap's capacitance is kept small,
* because with the output bond and the coupled vss bonds it rings near 5 GHz: at 0.45 pF
* Rollett K of the extracted core fell to 0.46 at ss_cold near 4.7 GHz. C2 is 0.075 pF,
* because the bypass cell's output block puts about 70 fF of plate on the tap, and with
* C2 at 0.15 pF K of the extracted core was 0.89 at ss_cold near 4.7 GHz.
XRD vdd drain vss sky130_fd_pr__res_high_po_2p85 l=5.95
XC1 drain rf_out sky130_fd_pr__cap_mim_m3_1 W=17.91 L=17.91
XC2 rf_out vss sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97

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
* The kit draws res_high_po at 5.73 um at most, so 14 short units make the 7 ohm. Each is
* 0.52 um long, because a body shorter than 0.35 um after the contact heads fails Magic's DRC.
XRSN1 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN2 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN3 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN4 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN5 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN6 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN7 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN8 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN9 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN10 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN11 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN12 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN13 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
XRSN14 vdd snub vss sky130_fd_pr__res_high_po_5p73 l=0.52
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

.ends kagrel_lna
