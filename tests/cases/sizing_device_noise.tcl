# A bare device on a source admittance Ys = Gs + jBs, all at 290 K.
# gm = 0.05 S, Cgs = 250 fF, w0 = 1.53310e10 so w0*Cgs = 3.83274e-3 S.
# gamma_eff = gamma/alpha = 1.5, alpha = 1, delta = 2*gamma = 3, |c| = 0.395.
# Gs = 0.02 S and Bs = -2*w0*Cgs, so Y = Ys + jw0Cgs = 0.02 - j3.83274e-3.
#
# Referred to the gate, the excess noise current is ig + id*Y/gm, and
# F = 1 + [ |Y|^2 Sid/gm^2 + Sig + 2 Re(Y* c) sqrt(Sig Sid)/gm ] / (4kT Gs)
# with Sid/4kT = gamma_eff*gm = 0.075 and Sig/4kT = delta (w0 Cgs)^2/(5 gd0) = 1.76279e-4.
# channel: |Y|^2 = 4.14690e-4, 4.14690e-4*1.5/0.05/0.02 = 0.622035
# induced gate: 1.76279e-4/0.02 = 0.00881395
# correlation: Re(Y* j0.395) = -0.395*3.83274e-3 = -1.51393e-3,
#   sqrt(1.76279e-4*0.075) = 3.63606e-3, 2*(-1.51393e-3)*3.63606e-3/0.05/0.02 = -0.0110095
# F = 1.619839
# expect channel = 0.622035 rel 1e-4
# expect induced_gate = 0.00881395 rel 1e-4
# expect correlation = -0.0110095 rel 1e-3
# expect factor = 1.619839 rel 1e-5
#
# The noise densities that the script derives from the same numbers:
# Sid = 4*1.380649e-23*290*0.075 = 1.20116e-21, Sig = 1.601553e-20*1.762790e-4 = 2.82320e-24
# expect sid = 1.20116e-21 rel 1e-4
# expect sig = 2.82320e-24 rel 1e-4
source [file join [file dirname [info script]] .. .. sizing kagrel_sizing.tcl]

set w [expr {2*acos(-1)*2.44e9}]
set op [dict create gm 0.05 cgs 250e-15 gamma_eff 1.5]
set parameters [dict create frequency 2.44e9 noise_alpha 1 gate_noise_ratio 2 noise_correlation 0.395]
lassign [device_noise $op $parameters 290.0] sid sig correlation_coefficient

set elements [list \
    [list admittance source g 0 {0.02 0.0} source 290.0] \
    [list admittance tuning g 0 [list 0.0 [expr {-2*$w*250e-15}]] {} 290.0] \
    [list admittance cgs g 0 [list 0.0 [expr {$w*250e-15}]] {} 290.0] \
    [list vccs gm d 0 g 0 0.05] \
    [list device m0 d 0 g $sid $sig $correlation_coefficient device] \
    [list admittance load d 0 {1.0 0.0} {} 290.0]]
lassign [noise_factor $elements d] factor terms
set channel [dict get $terms channel]
set induced_gate [dict get $terms induced_gate]
set correlation [dict get $terms correlation]

foreach name {channel induced_gate correlation factor sid sig} {
    puts "$name = [set $name]"
}
