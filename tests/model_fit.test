# Model fit tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model characterise.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_fit_test_[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Sample a lambda of t on a uniform grid
proc sampled {step stop waveform} {
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop + 1e-15} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [apply $waveform $t]
    }
    return [list $times $values]
}

proc first_order_case {tau final amplitude} {
    sampled 10e-6 2e-3 [list t "expr {$final - $amplitude * exp(-\$t / $tau)}"]
}

# Highpass output of the model with a front pole, integrated on a fine step
proc highpass_case {rest before after pole tau gain stop} {
    set step 1e-7
    set p $before
    set h $before
    set times {}
    set values {}
    for {set k 1} {$k * $step <= $stop + 1e-15} {incr k} {
        set p [expr {$after + ($p - $after) * exp(-$step * $p / ($pole * 1e-9))}]
        set h [expr {$p + ($h - $p) * exp(-$step / $tau)}]
        if {$k % 100 == 0} {
            lappend times [expr {$k * $step}]
            lappend values [expr {$rest * pow($p / $h, $gain)}]
        }
    }
    return [list $times $values $rest $before $after]
}

proc bandpass_case {gain tau_c tau_s weight step} {
    set times {}
    set values {}
    for {set k 1} {$k <= 300} {incr k} {
        set t [expr {$k * 10e-6}]
        lassign [fit::bandpass_shape $t $tau_c $tau_s] centre surround
        lappend times $t
        lappend values [expr {$gain * $step * ($centre - $weight * $surround)}]
    }
    return [list $times $values $step]
}

proc membrane_times {tau threshold currents {start 0.0}} {
    lmap current $currents {expr {$tau * log(($current - $start) / ($current - $threshold))}}
}

# Tables
test table-columns {a wrdata table comes back as columns, blank lines skipped} -body {
    lassign [fit::read_table [file join $here cases model_fit_table.dat] 3] times currents ratios
    list [llength $times] [lindex $currents 3] [lindex $ratios 1]
} -result {4 8e-12 0.6}

test table-missing {a missing table fails} -body {
    fit::read_table [file join $scratch none.dat]
} -returnCodes error -match glob -result {cannot read *}

test table-garbled {a table with a field that is not a finite number fails} -body {
    fit::read_table [file join $here cases model_fit_garbled.dat] 3
} -returnCodes error -match glob -result {*:3: 'nan' is not a finite number}

test table-short {a short line fails} -body {
    set path [file join $scratch short.dat]
    set channel [open $path w]
    puts $channel " 0.0  1.0\n 1.0\n 2.0  3.0"
    close $channel
    fit::read_table $path
} -returnCodes error -match glob -result {*:2: expected 2 numbers*}

test table-backwards {a first column that runs backwards fails} -body {
    set path [file join $scratch backwards.dat]
    set channel [open $path w]
    puts $channel " 0.0  1.0\n 2.0  1.0\n 1.0  3.0"
    close $channel
    fit::read_table $path
} -returnCodes error -match glob -result {*runs backwards*}

# First-order step
test first-order-rise {tau and amplitude of a rising step within 2%} -body {
    lassign [first_order_case 0.4e-3 2e-12 1.5e-12] times values
    set fit [fit::first_order $times $values]
    list [near [dict get $fit tau] 0.4e-3 0.02] [near [dict get $fit amplitude] 1.5e-12 0.02] \
        [near [dict get $fit final] 2e-12 0.02]
} -result {1 1 1}

test first-order-fall {a falling step reads a negative amplitude} -body {
    lassign [first_order_case 0.4e-3 0.5e-12 -1.5e-12] times values
    set fit [fit::first_order $times $values]
    list [near [dict get $fit tau] 0.4e-3 0.02] [near [dict get $fit amplitude] -1.5e-12 0.02]
} -result {1 1}

test first-order-double {twice the time constant reads twice the tau} -body {
    lassign [first_order_case 0.3e-3 1.0 1.0] times values
    set short [dict get [fit::first_order $times $values] tau]
    lassign [first_order_case 0.6e-3 1.0 1.0] times values
    set long [dict get [fit::first_order $times $values] tau]
    near [expr {$long / $short}] 2.0 0.01
} -result 1

# Crossings
test crossing-direction {rising and falling crossings of a sine are told apart} -body {
    set omega [expr {2.0 * acos(-1.0) * 1e3}]
    lassign [sampled 1e-6 1e-3 [list t "expr {sin($omega * \$t)}"]] times values
    set rising [fit::crossing $times $values 0.5 rising]
    set falling [fit::crossing $times $values 0.5 falling]
    list [near $rising [expr {asin(0.5) / $omega}] 0.001] \
        [near $falling [expr {(acos(-1.0) - asin(0.5)) / $omega}] 0.001]
} -result {1 1}

test crossing-after {the first crossing after a time is taken} -body {
    lassign [sampled 1e-6 3e-3 {t {expr {sin(2.0 * acos(-1.0) * 1e3 * $t)}}}] times values
    set later [fit::crossing $times $values 0.0 rising 0.5e-3]
    near $later 1e-3 0.001
} -result 1

test crossing-none {a level never reached fails} -body {
    lassign [sampled 1e-6 1e-3 {t {expr {sin(2.0 * acos(-1.0) * 1e3 * $t)}}}] times values
    fit::crossing $times $values 1.5 rising
} -returnCodes error -match glob -result {no rising crossing*}

# Corner frequency
test corner-first-order {the -3 dB point of a first-order low-pass within 1%} -body {
    set frequencies {}
    set magnitudes {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {10.0 * pow(10.0, $k / 20.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {3.7e7 / sqrt(1.0 + pow($f / 17e3, 2))}]
    }
    near [fit::corner_3db $frequencies $magnitudes] 17e3 0.01
} -result 1

test corner-flat {a response that never falls 3 dB fails} -body {
    fit::corner_3db {10 100 1000} {1.0 0.9 0.8}
} -returnCodes error -match glob -result {*does not fall 3 dB*}

# Straight line
test line-known {slope and offset of a falling line} -body {
    lassign [fit::line {0 1e-12 2e-12 3e-12} {3e-12 2.2e-12 1.4e-12 0.6e-12}] slope offset
    list [near $slope -0.8 1e-9] [near $offset 3e-12 1e-9]
} -result {1 1}

test line-degenerate {points on one abscissa fail} -body {
    fit::line {1 1 1} {1 2 3}
} -returnCodes error -result {all points share one abscissa}

# Highpass
test highpass-closed-form {tau and gain of steps of either sign within 2%} -body {
    set segments {}
    foreach {before after} {1e-9 1.3e-9 1.3e-9 1e-9} {
        set contrast [expr {$after / $before - 1.0}]
        lassign [sampled 10e-6 4e-3 [list t "expr {150e-12 * pow((1.0 + $contrast) / (1.0 + $contrast * (1.0 - exp(-\$t / 1e-3))), 2.0)}"]] times values
        lappend segments [list [lrange $times 1 end] [lrange $values 1 end] 150e-12 $before $after]
    }
    set fit [fit::highpass $segments 0.1e-3 10e-3]
    list [near [dict get $fit tau] 1e-3 0.02] [near [dict get $fit gain] 2.0 0.02]
} -result {1 1}

test highpass-front-pole {tau and gain behind a light-dependent front pole within 2%} -body {
    set segments [list [highpass_case 150e-12 1e-9 1.3e-9 0.2e-3 0.8e-3 3.0 4e-3] \
        [highpass_case 150e-12 1.3e-9 1e-9 0.2e-3 0.8e-3 3.0 4e-3]]
    set fit [fit::highpass $segments 0.1e-3 10e-3 0.2e-3]
    list [near [dict get $fit tau] 0.8e-3 0.02] [near [dict get $fit gain] 3.0 0.02]
} -result {1 1}

test highpass-sign {a falling output on a brighter step reads a negative gain} -body {
    set segment [highpass_case 150e-12 1e-9 1.3e-9 0.2e-3 0.8e-3 -2.0 4e-3]
    near [dict get [fit::highpass [list $segment] 0.1e-3 10e-3 0.2e-3] gain] -2.0 0.02
} -result 1

# Low-pass pair
test bandpass-free {gain, time constants and weight of the band-pass within 2%} -body {
    set segments [list [bandpass_case 4.0 0.3e-3 0.9e-3 0.97 100e-12] [bandpass_case 4.0 0.3e-3 0.9e-3 0.97 -100e-12]]
    set fit [fit::bandpass $segments 20e-6 10e-3]
    list [near [dict get $fit gain] 4.0 0.02] [near [dict get $fit tau_c] 0.3e-3 0.02] \
        [near [dict get $fit tau_s] 0.9e-3 0.02] [near [dict get $fit weight] 0.97 0.02]
} -result {1 1 1 1}

test bandpass-held {with gain and weight held the time constants still come back} -body {
    set segments [list [bandpass_case 4.0 0.45e-3 0.85e-3 1.0 100e-12]]
    set fit [fit::bandpass $segments 20e-6 10e-3 4.0 1.0]
    list [near [dict get $fit tau_c] 0.45e-3 0.02] [near [dict get $fit tau_s] 0.85e-3 0.02]
} -result {1 1}

test bandpass-sign {a step of the other sign does not flip the gain} -body {
    set segments [list [bandpass_case 4.0 0.3e-3 0.9e-3 1.0 -100e-12]]
    near [dict get [fit::bandpass $segments 20e-6 10e-3 "" 1.0] gain] 4.0 0.02
} -result 1

# Membrane
test membrane-from-zero {tau and threshold from constant inputs within 2%} -body {
    set currents {80e-12 100e-12 150e-12 250e-12}
    set fit [fit::membrane $currents [membrane_times 0.1e-3 67e-12 $currents]]
    list [near [dict get $fit tau] 0.1e-3 0.02] [near [dict get $fit threshold] 67e-12 0.02]
} -result {1 1}

test membrane-from-start {a membrane starting above zero is fitted from its start} -body {
    set currents {100e-12 150e-12 250e-12}
    set times [membrane_times 0.4e-3 64e-12 $currents 5e-12]
    set fit [fit::membrane $currents $times [lrepeat 3 5e-12]]
    set held [fit::membrane $currents $times [lrepeat 3 5e-12] 64e-12]
    list [near [dict get $fit tau] 0.4e-3 0.02] [near [dict get $fit threshold] 64e-12 0.02] \
        [near [dict get $held tau] 0.4e-3 1e-6]
} -result {1 1 1}

test membrane-double {a threshold twice as high reads twice as high} -body {
    set currents {200e-12 250e-12 400e-12}
    set fit [fit::membrane $currents [membrane_times 0.1e-3 134e-12 $currents]]
    near [dict get $fit threshold] 134e-12 0.02
} -result 1

test membrane-one-current {a single input fails} -body {
    fit::membrane {100e-12} {0.1e-3}
} -returnCodes error -match glob -result {two or more currents*}

test membrane-below-start {an input below its start fails} -body {
    fit::membrane {100e-12 3e-12} {0.1e-3 0.2e-3} {0.0 5e-12}
} -returnCodes error -match glob -result {input 3e-12 does not exceed*}

# Parameter file
proc nominal {} {
    dict create pr_tau_1n 2e-4 hp_tau 7.5e-4 hp_gain 3.0 hp_rest 1.5e-10 lp_gain 4.3 \
        lp_tau_c 4.7e-4 lp_tau_s 8.4e-4 lp_weight 1.0015 rect_gain 1.0 rect_rest 1.2e-12 \
        nrn_tau 4.6e-4 nrn_threshold 6.4e-11 nrn_refractory 3.4e-4
}

proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test parameters-round-trip {a written parameter file reads back exactly} -body {
    set path [file join $scratch round.params]
    characterise::write_parameters $path [nominal] {hp_rest {resting I_T}}
    set back [characterise::read_parameters $path]
    set same 1
    dict for {name value} [nominal] {
        if {![near [dict get $back $name] $value 1e-5]} {
            set same 0
        }
    }
    list [dict size $back] $same
} -result {13 1}

test parameters-missing {a file without one name fails} -body {
    set text {}
    dict for {name value} [dict remove [nominal] nrn_tau] {
        append text "$name $value\n"
    }
    characterise::read_parameters [write_text missing.params $text]
} -returnCodes error -match glob -result {*nrn_tau is missing}

test parameters-garbled {a value that is not a number fails} -body {
    set text "pr_tau_1n 2e-4x\n"
    characterise::read_parameters [write_text garbled.params $text]
} -returnCodes error -match glob -result {*:1: cannot read*}

test parameters-unknown {an unknown name fails} -body {
    characterise::read_parameters [write_text unknown.params "hp_delay 1e-4\n"]
} -returnCodes error -match glob -result {*unknown parameter hp_delay}

test parameters-range {a fit outside its range fails the check} -body {
    characterise::check [dict replace [nominal] nrn_threshold 2e-9]
} -returnCodes error -match glob -result {nrn_threshold = 2e-9 is outside*}

test parameters-order {a surround faster than the centre fails the check} -body {
    characterise::check [dict replace [nominal] lp_tau_s 3e-4]
} -returnCodes error -result {the surround is not slower than the centre}

# Report and clean up
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
