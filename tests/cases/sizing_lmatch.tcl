# L-match from 50 ohm down to 30 ohm at 2.44 GHz (w0 = 1.53310e10), lossless.
# q = sqrt(50/30 - 1) = 0.81650
# Cm = q/(w0*50) = 1.06516 pF
# Rs in parallel with Cm, in series form: X = -50*q/(1 + q^2) = -24.4949 ohm,
# so Lm = 24.4949/w0 = 1.59774 nH for a purely resistive load.
# expect cm = 1.06516e-12 rel 1e-4
# expect lm = 1.59774e-9 rel 1e-4
# With a load of 30 + j10 ohm, Lm supplies 10 ohm less: 14.4949/w0 = 0.945465 nH.
# expect lm_inductive = 0.945465e-9 rel 1e-4
#
# The lossy solve must land on the same values when every Q is infinite and
# the DC block is dropped, which a capacitance of 1 F stands in for.
# expect lossless_cm = 1.06516e-12 rel 1e-4
# expect lossless_lm = 1.59774e-9 rel 1e-4
# A load above 50 ohm cannot be reached by this L-match.
# expect refused = 1 rel 0
source [file join [file dirname [info script]] .. .. sizing kagrel_sizing.tcl]

set w [expr {2*acos(-1)*2.44e9}]
lassign [lmatch 50 30 0 $w] cm lm
lassign [lmatch 50 30 10 $w] cm_inductive lm_inductive
set ideal [dict create frequency 2.44e9 source_resistance 50 board_cap_q 0 board_coil_q 0 dc_block 1.0]
lassign [solve_match $ideal {30.0 0.0}] lossless_cm lossless_lm
set refused [catch {lmatch 50 60 0 $w}]

foreach name {cm lm lm_inductive lossless_cm lossless_lm refused} {
    puts "$name = [set $name]"
}
