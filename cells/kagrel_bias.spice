.subckt kagrel_bias iref gate vb vss

* REFERENCE
* two of M0's 3 um fingers, so M0 runs at 45 times iref. A dummy finger with gate, source
* and drain on vss is drawn at each end, so both source strips are inner ones.
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.99 as=1.98 pd=6.66 ps=13.32
XCREF iref vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* ISOLATION
* Rb must stay 50 times above the gate node's source-side parallel resistance, or its
* noise current shows in the noise figure
XRB iref gate vss sky130_fd_pr__res_high_po_0p35 l=30

* MONITOR
* the test pin's 5 pF lands on vb when the bias is read, so a resistor keeps that
* charge step off the reference and the RF gate
XRMON iref vb vss sky130_fd_pr__res_high_po_0p35 l=10

.ends kagrel_bias
