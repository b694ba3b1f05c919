#!/usr/bin/env tclsh
package require Tcl 8.6

set model_dir [file dirname [file normalize [info script]]]
source [file join $model_dir spectrum.tcl]
source [file join $model_dir fit.tcl]

# SETTINGS
set frequency 2.44e9
set fit_levels {-35 -25}
set check_level -30
set steps_per_period 82                     ;# 4.998 ps
set tone_periods 49                         ;# 20.08 ns of run
set window_periods 20                       ;# DFT at the end of the run
set two_tone_frequencies {2.439e9 2.441e9}
set product_frequencies {2.437e9 2.443e9}
set two_tone_window 1e-6
set two_tone_step 5e-12
set two_tone_backoff 30                     ;# dB below the fitted IIP3
set model_nf_tolerance 0.05                 ;# dB

# At -35 and -25 dBm the bypass path's third-order term lies below the fit's own error
# (design review, case P5), so its fit runs 20 dB higher.
set bypass_fit_levels {-15 -5}
set bypass_check_level -10

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set (the bench runs under signoff)"
    }
    return $::env($name)
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc level_name {dbm} {
    string map {- m} $dbm
}

proc mode_suffix {mode} {
    switch -- $mode {
        normal { return "" }
        bypass { return _bypass }
        default { error "unknown mode $mode (normal or bypass)" }
    }
}

# MODEL_TONE_RELTOL sets the tone decks' reltol. Unset or empty, the decks carry no option
# and run at the simulator's default.
proc tone_reltol {} {
    if {![info exists ::env(MODEL_TONE_RELTOL)] || $::env(MODEL_TONE_RELTOL) eq ""} {
        return ""
    }
    set value $::env(MODEL_TONE_RELTOL)
    if {![string is double -strict $value] || !($value > 0 && $value < 1)} {
        error "MODEL_TONE_RELTOL is $value, not a tolerance between 0 and 1"
    }
    return $value
}

# NGSPICE
# ngspice can leave status 0 behind an aborted analysis, so its log is read as well.
proc run_ngspice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log}]} {
        error "ngspice failed on [file tail $deck], see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|aborted|doanalyses|timestep too small|singular matrix} $line]} {
            error "ngspice reported \"[string trim $line]\" on [file tail $deck], see $log"
        }
    }
    return $text
}

# the "name = number" lines that a deck echoes
proc echoed_figures {text names source} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$source printed no $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$source printed $name = $value, which is not a number"
        }
    }
    return $figures
}

proc deck_head {title {mode normal}} {
    switch -- $mode {
        normal {
            set selects "* normal mode: every select low
.param bias_level=0 det_level=0 bypass_level=0"
        }
        bypass {
            set selects "* bypass: the bypass select at the supply, the others low
.param bias_level=0 det_level=0 bypass_level={vdd}"
            append title ", bypass"
        }
        default {
            error "unknown mode $mode (normal or bypass)"
        }
    }
    return "$title
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $::root/benches/kagrel_macro.inc

* MODE SELECTS
$selects
Vdd supply 0 {vdd}
"
}

# TRANSISTOR TONES
proc tone_gain {dbm {mode normal}} {
    global frequency steps_per_period tone_periods window_periods directory
    set amplitude [fit::incident_amplitude $dbm]
    set step [expr {1.0/($frequency*$steps_per_period)}]
    set stop [expr {$tone_periods/$frequency}]
    set name tone_[level_name $dbm][mode_suffix $mode]
    set table [file join $directory $name.txt]

    set deck [deck_head "Kagrel single tone at $dbm dBm available, whole macro" $mode]
    set reltol [tone_reltol]
    if {$reltol ne ""} {
        append deck ".option reltol=$reltol\n"
    }
    append deck [format {
* PORTS
* the source emf is twice the incident wave
Vsig sig 0 dc 0 sin(0 %.9g %.9g)
Rsource sig port1 50
Rload port2 0 50

.control
set num_threads=1
save v(sig) v(port2)
tran %.12g %.12g 0 %.12g
linearize v(sig) v(port2)
set wr_singlescale
set wr_vecnames
wrdata %s v(sig) v(port2)
.endc
.end
} [expr {2.0*$amplitude}] $frequency $step $stop $step $table]
    write_file [file join $directory $name.sp] $deck
    run_ngspice [file join $directory $name.sp]
    tone_table_gain $table $dbm
}

# Complex gain at the tone from a table of v(sig) and v(port2), read over the last
# window_periods of the run
proc tone_table_gain {table dbm} {
    global frequency window_periods
    set amplitude [fit::incident_amplitude $dbm]
    set columns [spectrum::read_table $table]
    set times [spectrum::column $columns time]
    set window [expr {$window_periods/$frequency}]
    lassign [spectrum::phasors $times [spectrum::column $columns v(sig)] $window $frequency] source
    lassign [spectrum::phasors $times [spectrum::column $columns v(port2)] $window $frequency] output

    set incident [fit::cscale $source 0.5]
    if {abs([fit::cabs $incident]/$amplitude - 1.0) > 0.01} {
        error [format "the source at %s dBm reads %.6g V, not %.6g V" $dbm [fit::cabs $incident] $amplitude]
    }
    fit::cdiv $output $incident
}

# TRANSISTOR FIT
proc transistor_fit {levels check_level {mode normal}} {
    set suffix [mode_suffix $mode]
    lassign $levels low high
    set low_gain [tone_gain $low $mode]
    set high_gain [tone_gain $high $mode]
    set check_gain [tone_gain $check_level $mode]
    set fit [fit::solve $low $low_gain $high $high_gain]
    set coefficients [fit::coefficients $fit]
    set check_error [fit::check_error $fit $check_level $check_gain]
    set a1 [dict get $coefficients a1]
    set a3 [dict get $coefficients a3]
    show a1$suffix $a1
    show a3$suffix $a3
    show g3_angle${suffix}_deg [dict get $coefficients angle_deg]
    show check_error$suffix $check_error
    # A bypass miss is left to its own row, so that it cannot cost the normal-mode figures.
    if {$mode eq "normal" && $check_error > $fit::check_tolerance} {
        error [format "the fit misses the %s dBm run by %.3g of its third-order term (at most %.3g)" \
            $check_level $check_error $fit::check_tolerance]
    }
    set iip3 [fit::cubic_iip3_dbm $a1 $a3]
    show fitted_iip3${suffix}_dbm $iip3
    dict create a1 $a1 a3 $a3 iip3_dbm $iip3
}

# TRANSISTOR NOISE AND GAIN
proc transistor_small_signal {{mode normal}} {
    global frequency directory
    set deck [deck_head "Kagrel noise figure and gain at 2.44 GHz, whole macro" $mode]
    append deck [format {
* PORTS
* noiseless port resistors, so the noise figure is referred to 50 ohm at 290 K
Vsig sig 0 dc 0 ac 1
Rsource sig port1 50 noisy=0
Rload port2 0 50 noisy=0

.control
set num_threads=1
op
let m0_id_ma = 1e3*(@l.xpkg.ls1[i] + @l.xpkg.ls2[i])
echo "m0_id_ma = $&m0_id_ma"
noise v(port2) Vsig lin 1 %1$.9g %1$.9g
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"
ac lin 1 %1$.9g %1$.9g
let gain_db = db(2*v(port2))
echo "gain_db = $&gain_db"
.endc
.end
} $frequency]
    set path [file join $directory small_signal[mode_suffix $mode].sp]
    write_file $path $deck
    echoed_figures [run_ngspice $path] {m0_id_ma nf_db gain_db} [file tail $path]
}

# MODEL
# The card is a dict of model parameters; bypass 1 in it selects the bypass set.
proc model_runs {osdi card tone_dbm} {
    global frequency directory two_tone_frequencies product_frequencies two_tone_window two_tone_step
    set emf [expr {2.0*[fit::incident_amplitude $tone_dbm]}]
    lassign $two_tone_frequencies first second
    set mode [expr {[dict exists $card bypass] && [dict get $card bypass] ? "bypass" : "normal"}]
    set suffix [mode_suffix $mode]
    set table [file join $directory two_tone$suffix.txt]
    set title "Kagrel model: gain, noise figure and two tones at $tone_dbm dBm each"
    if {$mode eq "bypass"} {
        append title ", bypass"
    }
    set parameters [join [lmap {name value} $card {format %s=%.9g $name $value}]]

    set deck [format {%s

* PORTS
Vsig sig 0 dc 0 ac 1 sin(0 %.9g %.9g)
Vsig2 sig2 sig dc 0 sin(0 %.9g %.9g)
Rsource sig2 port1 50 noisy=0
Rload port2 0 50 noisy=0

* MODEL
N1 port1 port2 0 kagrel
.model kagrel kagrel_lna %s

.control
pre_osdi %s
set num_threads=1
ac lin 1 %.9g %.9g
let model_gain_db = db(2*v(port2))
echo "model_gain_db = $&model_gain_db"
noise v(port2) Vsig lin 1 %.9g %.9g
setplot noise1
let model_nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "model_nf_db = $&model_nf_db"
save v(port2)
tran %.12g %.12g 0 %.12g
linearize v(port2)
set wr_singlescale
set wr_vecnames
wrdata %s v(port2)
.endc
.end
} $title $emf $first $emf $second $parameters $osdi \
        $frequency $frequency $frequency $frequency \
        $two_tone_step $two_tone_window $two_tone_step $table]
    set path [file join $directory model$suffix.sp]
    write_file $path $deck
    set figures [echoed_figures [run_ngspice $path] {model_gain_db model_nf_db} [file tail $path]]

    set columns [spectrum::read_table $table]
    set times [spectrum::column $columns time]
    set output [spectrum::column $columns v(port2)]
    set fundamentals [spectrum::phasors $times $output $two_tone_window $two_tone_frequencies]
    set products [spectrum::phasors $times $output $two_tone_window $product_frequencies]
    dict set figures iip3_dbm [fit::two_tone_iip3_dbm $tone_dbm $fundamentals $products]
    return $figures
}

proc compile_model {source directory} {
    set osdi [file join $directory [file rootname [file tail $source]].osdi]
    set log [file join $directory openvaf.log]
    file delete $osdi
    if {[catch {exec openvaf $source -o $osdi >& $log}] || ![file exists $osdi]} {
        error "openvaf could not compile [file tail $source], see $log"
    }
    return $osdi
}

proc show {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The bench runs one mode, named on its command line: normal fits and checks the normal
# set, bypass the bypass set. They are two benches, so that a fault aimed at a normal-mode
# row runs the normal fit alone.
proc main {mode} {
    global root directory
    mode_suffix $mode
    set root [pwd]
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
        environment $name
    }
    set directory [file normalize [environment SIGNOFF_DIR]]
    file mkdir $directory

    # The kit's models need ngspice's hsa compatibility mode, which SIGNOFF_HEADER does not
    # set, and ngspice takes it only from a .spiceinit in the folder where it starts.
    write_file [file join $directory .spiceinit] "set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set num_threads=1
setcs sourcepath = ( \$sourcepath $root )
"
    cd $directory

    # The bench compiles its own copy, so the model it judges is the source as it stands.
    set osdi [compile_model [file join $root model kagrel_lna.va] $directory]
    ${mode}_mode $osdi
}

proc normal_mode {osdi} {
    global fit_levels check_level two_tone_backoff model_nf_tolerance

    # FIT
    # complex gains at two levels well below P1dB and a check at a third, as the design
    # review's cases R5 and S1 require
    set coefficients [transistor_fit $fit_levels $check_level]
    set a1 [dict get $coefficients a1]
    set a3 [dict get $coefficients a3]
    set fitted_iip3 [dict get $coefficients iip3_dbm]

    # TRANSISTORS, SMALL SIGNAL
    set small_signal [transistor_small_signal]
    set nf_db [dict get $small_signal nf_db]
    set transistor_gain_db [dict get $small_signal gain_db]
    show m0_id_ma [dict get $small_signal m0_id_ma]
    show nf_db $nf_db
    show transistor_gain_db $transistor_gain_db

    # MODEL
    set tone_dbm [expr {min(-30.0, floor($fitted_iip3) - $two_tone_backoff)}]
    set model [model_runs $osdi [dict create a1 $a1 a3 $a3 nf_db $nf_db] $tone_dbm]
    show two_tone_dbm $tone_dbm
    show model_gain_db [dict get $model model_gain_db]
    show model_nf_db [dict get $model model_nf_db]
    if {abs([dict get $model model_nf_db] - $nf_db) > $model_nf_tolerance} {
        error [format "the model's noise figure is %.4g dB against %.4g dB fitted" [dict get $model model_nf_db] $nf_db]
    }
    show iip3_dbm [dict get $model iip3_dbm]
    show gain_error_db [expr {abs([dict get $model model_gain_db] - $transistor_gain_db)}]
}

proc bypass_mode {osdi} {
    global bypass_fit_levels bypass_check_level two_tone_backoff model_nf_tolerance

    # BYPASS FIT
    set coefficients [transistor_fit $bypass_fit_levels $bypass_check_level bypass]
    set a1_bypass [dict get $coefficients a1]
    set a3_bypass [dict get $coefficients a3]
    set fitted_iip3_bypass [dict get $coefficients iip3_dbm]

    # BYPASS SMALL SIGNAL
    set small_signal [transistor_small_signal bypass]
    set nf_bypass_db [dict get $small_signal nf_db]
    set transistor_gain_bypass_db [dict get $small_signal gain_db]
    show nf_bypass_db $nf_bypass_db
    show transistor_gain_bypass_db $transistor_gain_bypass_db

    # BYPASS MODEL
    # The normal run's backoff without its cap at -30 dBm. Capped, the products of a bypass
    # IIP3 near +8 dBm would come out under 1 uV, below ngspice's vntol. The card leaves the
    # normal set at the model's defaults, so only the bypass set can give these figures.
    set tone_dbm [expr {floor($fitted_iip3_bypass) - $two_tone_backoff}]
    set card [dict create bypass 1 a1_bypass $a1_bypass a3_bypass $a3_bypass nf_db_bypass $nf_bypass_db]
    set model [model_runs $osdi $card $tone_dbm]
    show two_tone_bypass_dbm $tone_dbm
    show model_gain_bypass_db [dict get $model model_gain_db]
    show model_nf_bypass_db [dict get $model model_nf_db]
    if {abs([dict get $model model_nf_db] - $nf_bypass_db) > $model_nf_tolerance} {
        error [format "the model's noise figure in bypass is %.4g dB against %.4g dB fitted" \
            [dict get $model model_nf_db] $nf_bypass_db]
    }
    show bypass_iip3_dbm [dict get $model iip3_dbm]
    show bypass_gain_error_db [expr {abs([dict get $model model_gain_db] - $transistor_gain_bypass_db)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "model_bench: usage: tclsh model_bench.tcl normal|bypass"
        exit 1
    }
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
