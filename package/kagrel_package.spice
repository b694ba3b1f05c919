.subckt kagrel_package port1 port2 supply rf_in gate src drain rf_out iref test_pin vdd vss
* values from the sizing script at tt, fixed for every corner
+ cdc_in=15p cm=2.091p lm=4.155n lbond_gate=1.0n lbond_src=0.7220n
+ ld=3.893n lbond_out=1.0n cdc_out=15p
.param f0=2.44e9 w0={2*3.141592653589793*f0}
.param qspiral=8 qbond=30 qcoil=30 qcap=100

* RF INPUT
CDCIN port1 dcin {cdc_in}
RDCIN dcin board_in {1/(w0*cdc_in*qcap)}
CM board_in cm_loss {cm}
RCM cm_loss 0 {1/(w0*cm*qcap)}
LM board_in lm_loss {lm}
RLM lm_loss pkg_in {w0*lm/qcoil}
LBG pkg_in bg_loss {lbond_gate}
RBG bg_loss rf_in {w0*lbond_gate/qbond}
CPADIN rf_in 0 100f

* GATE SPIRAL
* the sizing script found the lowest noise with no spiral (Lg = 0), so a short trace
* joins the pad to the gate port
RTRACE rf_in gate_feed 0.1

* M0 GATE RESISTANCE
* The kit's model and a capacitance-only extraction both leave out M0's gate poly and
* contacts, so it stands here beside the coils: 960 ohm of poly per finger over 12 with
* both ends contacted, plus 75 ohm of contacts, shared by 90 fingers.
RGATE gate_feed gate 1.72

* SOURCE BONDS
* M0's own bonds to the package ground, apart from the vss pair
LS1 src ls1_loss {lbond_src}
RLS1 ls1_loss 0 {w0*lbond_src/qbond}
LS2 src ls2_loss {lbond_src}
RLS2 ls2_loss 0 {w0*lbond_src/qbond}

* BOND COUPLING
* The bonds of each pair run side by side at the pad pitch (bond_pitch of the sizing
* script's params.txt). k is M over one bond's 1 nH/mm, with M of two equal parallel
* straight filaments from F. W. Grover, "Inductance Calculations: Working Formulas and
* Tables", the section on parallel filaments of equal length. The values are the
* sizing script's source_bond_k and supply_bond_k. KSRC must be retyped with lbond_src,
* because M grows with the length.
KSRC LS1 LS2 0.4118
KVDD LVDD1 LVDD2 0.4714
KVSS LVSS1 LVSS2 0.4714

* DRAIN SPIRAL
LD vdd ld_loss {ld}
RLD ld_loss drain {w0*ld/qspiral}

* RF OUTPUT
CPADOUT rf_out 0 100f
LBO rf_out bo_loss {lbond_out}
RBO bo_loss pkg_out {w0*lbond_out/qbond}
CDCOUT pkg_out dcout {cdc_out}
RDCOUT dcout port2 {1/(w0*cdc_out*qcap)}

* SUPPLY
* two 1 nH bonds on each rail, 100 pF of board decoupling
LVDD1 supply vdd1_loss 1n
RVDD1 vdd1_loss vdd {w0*1n/qbond}
LVDD2 supply vdd2_loss 1n
RVDD2 vdd2_loss vdd {w0*1n/qbond}
LVSS1 vss vss1_loss 1n
RVSS1 vss1_loss 0 {w0*1n/qbond}
LVSS2 vss vss2_loss 1n
RVSS2 vss2_loss 0 {w0*1n/qbond}
CBOARD supply board_loss 100p
RBOARD board_loss 0 {1/(w0*100p*qcap)}

* BENCH CURRENT
IREF supply iref 100u
RIREF supply iref 1meg
CIREF supply iref 1p
CPADIREF iref 0 100f

* TEST PIN
* pad, package and socket, then the meter
CPADTEST test_pin 0 100f
CTESTER test_pin 0 5p
RTESTER test_pin 0 1meg

.ends kagrel_package
