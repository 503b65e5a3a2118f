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

# Block waveforms
# Each case is written into its own folder under the names the decks write,
# and the block fits read it as they read a corner's run.
proc case_folder {name} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    return $folder
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.10e $value}] "  "]
    }
    close $channel
    return $path
}

proc stimulus {block key} {
    dict get $characterise::stimuli $block $key
}

# Write the gain of a first-order low-pass, 20 points a decade from 10 Hz to 10 MHz
proc photoreceptor_case {name corner} {
    set rows {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {10.0 * pow(10.0, $k / 20.0)}]
        lappend rows [list $f [expr {3.7e7 / sqrt(1.0 + pow($f / $corner, 2))}]]
    }
    set folder [case_folder $name]
    write_rows [file join $folder photoreceptor.dat] $rows
    return $folder
}

# Write I_T of the model's highpass under the deck's light steps
# The light-dependent front pole and tau_h advance on a 0.1 us step, and
# I_T is written every 5 us, the deck's step.
proc highpass_case {name rest front tau gain} {
    set iph [stimulus highpass iph]
    set bright [expr {$iph * (1.0 + [stimulus highpass contrast])}]
    set ton [stimulus highpass ton]
    set toff [stimulus highpass toff]
    set step 1e-7
    set p $iph
    set h $iph
    set rows [list [list 0.0 $rest]]
    for {set k 1} {$k <= 180000} {incr k} {
        set t [expr {$k * $step}]
        set light [expr {$t > $ton + 1e-12 && $t <= $toff + 1e-12 ? $bright : $iph}]
        set p [expr {$light + ($p - $light) * exp(-$step * $p / ($front * 1e-9))}]
        set h [expr {$p + ($h - $p) * exp(-$step / $tau)}]
        if {$k % 50 == 0} {
            lappend rows [list $t [expr {$rest * pow($p / $h, $gain)}]]
        }
    }
    set folder [case_folder $name]
    write_rows [file join $folder highpass.dat] $rows
    return $folder
}

# Write an I_T that rises first-order to its peak after each step, then decays
# The ON step rises with one lag and the OFF step falls with the other.
proc highpass_rise_case {name rest lag_on lag_off {peak 0.5e-3} {decay 0.75e-3}} {
    set ton [stimulus highpass ton]
    set toff [stimulus highpass toff]
    set rows {}
    for {set k 0} {$k <= 3600} {incr k} {
        set t [expr {$k * 5e-6}]
        set y $rest
        foreach start [list $ton $toff] lag [list $lag_on $lag_off] sign {1 -1} {
            set since [expr {$t - $start}]
            set size [expr {$sign * 0.6 * $rest}]
            if {$since > 0 && $since <= $peak} {
                set y [expr {$y + $size * (1.0 - exp(-$since / $lag))}]
            } elseif {$since > $peak} {
                set y [expr {$y + $size * (1.0 - exp(-$peak / $lag)) * exp(-($since - $peak) / $decay)}]
            }
        }
        lappend rows [list $t $y]
    }
    set folder [case_folder $name]
    write_rows [file join $folder highpass.dat] $rows
    return $folder
}

# Write iopl and the centre current of the model's low-pass pair under the deck's steps of I_T
proc lowpass_case {name it gain weight tau_c tau_s {sign 1.0}} {
    set ton [stimulus lowpass_pair ton]
    set toff [stimulus lowpass_pair toff]
    set size [expr {$sign * $it * ([stimulus lowpass_pair ratio] - 1.0)}]
    set rows {}
    for {set k 0} {$k <= 3600} {incr k} {
        set t [expr {$k * 5e-6}]
        set iopl [expr {$gain * $it * (1.0 - $weight)}]
        set centre [expr {$gain * $it}]
        foreach start [list $ton $toff] direction {1.0 -1.0} {
            if {$t > $start} {
                lassign [fit::bandpass_shape [expr {$t - $start}] $tau_c $tau_s] rise surround
                set iopl [expr {$iopl + $direction * $gain * $size * ($rise - $weight * $surround)}]
                set centre [expr {$centre + $direction * $gain * $size * $rise}]
            }
        }
        lappend rows [list $t $iopl $centre]
    }
    set folder [case_folder $name]
    write_rows [file join $folder lowpass_pair.dat] $rows
    return $folder
}

# Write a rectifier sweep from -400 pA to 400 pA in 10 pA steps
proc rectifier_case {name positive negative rest} {
    set rows {}
    for {set k -40} {$k <= 40} {incr k} {
        set x [expr {$k * 10e-12}]
        lappend rows [list $x [expr {$rest + ($x > 0 ? $positive * $x : -$negative * $x)}]]
    }
    set folder [case_folder $name]
    write_rows [file join $folder rectifier.dat] $rows
    return $folder
}

# Place the first spikes of a membrane with a known threshold, time constant and ramp lag
# On a ramp the neuron fires when its input is the threshold plus the lag
# times the ramp rate. From rest under a step I it fires after
# tau ln((I - rest) / (I - threshold)). Both are in the rectified units that
# the fit uses, gain times iopl plus rest.
proc neuron_spikes {threshold tau lag gain rest} {
    set spikes {}
    foreach rate [list [stimulus neuron rate1] [stimulus neuron rate2]] \
            start [list [stimulus neuron tramp1] [stimulus neuron tramp2]] {
        set slope [expr {$gain * $rate}]
        lappend spikes [expr {$start + ($threshold + $lag * $slope - $rest) / $slope}]
    }
    set index 0
    foreach level [list [stimulus neuron level1] [stimulus neuron level2] [stimulus neuron level3]] {
        foreach sign {1 -1} {
            set start [expr {[stimulus neuron tstep] + $index * $characterise::step_pitch}]
            set current [expr {$gain * $level + $rest}]
            lappend spikes [expr {$start + $tau * log(($current - $rest) / ($current - $threshold))}]
            incr index
        }
    }
    return $spikes
}

# Write spike, reset and hold of the neuron deck for given first spikes
# Every first spike is followed by a second 0.45 ms later. Reset rises as the
# spike falls, 20 us after it rose, and clears 220 us later. The hold rises
# with reset and lets go after the refractory time. The start-up reset holds
# the neuron for 0.68 ms and the hold lets go 3 ns after it clears, as the
# controller's gates delay it.
proc neuron_case {name firsts refractory {supply 1.8}} {
    set spike {}
    set reset [list 2e-8 $supply 0.68e-3 0.0]
    set hold [list 2e-8 $supply 0.680003e-3 0.0]
    foreach first $firsts {
        foreach time [list $first [expr {$first + 0.45e-3}]] {
            set rise [expr {$time + 20e-6}]
            lappend spike $time $supply $rise 0.0
            lappend reset $rise $supply [expr {$rise + 220e-6}] 0.0
            lappend hold $rise $supply [expr {$rise + $refractory}] 0.0
        }
    }
    set folder [case_folder $name]
    neuron_table [file join $folder neuron.dat] [list $spike $reset $hold]
    return $folder
}

# Write piecewise-linear signals on a 10 us grid plus 2 ns edges
proc neuron_table {path signals} {
    set width 1e-9
    set times {}
    for {set k 0} {$k <= 2700} {incr k} {
        lappend times [expr {$k * 10e-6}]
    }
    set sorted {}
    foreach signal $signals {
        set pairs [lsort -real -stride 2 -index 0 $signal]
        foreach {time level} $pairs {
            lappend times [expr {$time - $width}] [expr {$time + $width}]
        }
        lappend sorted $pairs
    }
    set rows {}
    foreach t [lsort -real -unique $times] {
        set row [list $t]
        foreach pairs $sorted {
            set value 0.0
            foreach {time level} $pairs {
                if {$t >= $time + $width} {
                    set value $level
                } elseif {$t > $time - $width} {
                    set value [expr {$value + ($level - $value) * ($t - $time + $width) / (2.0 * $width)}]
                    break
                } else {
                    break
                }
            }
            lappend row $value
        }
        lappend rows $row
    }
    write_rows $path $rows
}

proc rectifier_result {gain rest} {
    dict create gain $gain rest $rest
}

# Photoreceptor
test photoreceptor-known {the pole of a 17 kHz low-pass within 0.5%} -body {
    set fit [characterise::fit_photoreceptor [photoreceptor_case pr_known 17e3]]
    list [near [dict get $fit corner] 17e3 0.005] \
        [near [dict get $fit tau] [expr {1.0 / (2.0 * acos(-1.0) * 17e3)}] 0.005]
} -result {1 1}

test photoreceptor-double {twice the corner frequency reads half the pole} -body {
    set low [dict get [characterise::fit_photoreceptor [photoreceptor_case pr_low 8e3]] tau]
    set high [dict get [characterise::fit_photoreceptor [photoreceptor_case pr_high 16e3]] tau]
    near [expr {$low / $high}] 2.0 0.005
} -result 1

test photoreceptor-rising {a gain that rises with frequency fails} -body {
    set rows {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {10.0 * pow(10.0, $k / 20.0)}]
        lappend rows [list $f [expr {3.7e7 / sqrt(1.0 + pow(17e3 / $f, 2))}]]
    }
    set folder [case_folder pr_rising]
    write_rows [file join $folder photoreceptor.dat] $rows
    characterise::fit_photoreceptor $folder
} -returnCodes error -match glob -result {*does not fall 3 dB*}

test photoreceptor-missing {a run without its table fails} -body {
    characterise::fit_photoreceptor [case_folder pr_missing]
} -returnCodes error -match glob -result {cannot read */photoreceptor.dat}

test photoreceptor-garbled {a table with a third column fails} -body {
    set folder [photoreceptor_case pr_garbled 17e3]
    set channel [open [file join $folder photoreceptor.dat] a]
    puts $channel "1.0e7  2.0e4  0.0"
    close $channel
    characterise::fit_photoreceptor $folder
} -returnCodes error -match glob -result {*:122: expected 2 numbers*}

# Highpass
test highpass-rest {the resting I_T is read before the first step} -body {
    set fit [characterise::fit_highpass [highpass_rise_case hp_rest 147e-12 100e-6 100e-6] 0.0]
    near [dict get $fit rest] 147e-12 1e-6
} -result 1

test highpass-lag {the lag of a first-order rise to the peak within 0.5%} -body {
    set fit [characterise::fit_highpass [highpass_rise_case hp_lag 150e-12 100e-6 100e-6] 10e-6]
    list [near [dict get $fit lag] 100e-6 0.005] [near [dict get $fit front] 110e-6 0.005]
} -result {1 1}

test highpass-lag-order {unequal ON and OFF lags average in either order} -body {
    set first [characterise::fit_highpass [highpass_rise_case hp_lag_on 150e-12 60e-6 120e-6] 0.0]
    set second [characterise::fit_highpass [highpass_rise_case hp_lag_off 150e-12 120e-6 60e-6] 0.0]
    list [near [dict get $first lag] 90e-6 0.005] [near [dict get $second lag] 90e-6 0.005]
} -result {1 1}

# The lag fitted to the peak is shorter than the model's own front pole, so
# the known front is restored through the photoreceptor pole that is given.
# The fit advances the front pole on its 10 us grid, which reads the gain
# about 0.7% high, so the gain is held to 1%.
test highpass-known {tau_h within 0.5% and gain within 1% behind a known front pole} -body {
    set folder [highpass_case hp_known 150e-12 200e-6 0.75e-3 3.0]
    set lag [dict get [characterise::fit_highpass $folder 0.0] lag]
    set fit [characterise::fit_highpass $folder [expr {200e-6 - $lag}]]
    list [near [dict get $fit front] 200e-6 1e-9] [near [dict get $fit tau] 0.75e-3 0.005] \
        [near [dict get $fit gain] 3.0 0.01] [near [dict get $fit rest] 150e-12 1e-6]
} -result {1 1 1 1}

test highpass-double {twice the gain behind half the front pole reads twice} -body {
    set folder [highpass_case hp_double 150e-12 100e-6 0.75e-3 6.0]
    set lag [dict get [characterise::fit_highpass $folder 0.0] lag]
    set fit [characterise::fit_highpass $folder [expr {100e-6 - $lag}]]
    list [near [dict get $fit front] 100e-6 1e-9] [near [dict get $fit tau] 0.75e-3 0.005] \
        [near [dict get $fit gain] 6.0 0.01]
} -result {1 1 1}

test highpass-inverted {an I_T that falls on the brighter step reads a negative gain} -body {
    set folder [highpass_case hp_inverted 150e-12 200e-6 0.75e-3 -3.0]
    set lag [dict get [characterise::fit_highpass $folder 0.0] lag]
    set fit [characterise::fit_highpass $folder [expr {200e-6 - $lag}]]
    near [dict get $fit gain] -3.0 0.01
} -result 1

test highpass-drift {an I_T that drifts before the first step fails} -body {
    set folder [case_folder hp_drift]
    set rows {}
    for {set k 0} {$k <= 3600} {incr k} {
        set t [expr {$k * 5e-6}]
        lappend rows [list $t [expr {150e-12 * (1.0 + 20.0 * $t)}]]
    }
    write_rows [file join $folder highpass.dat] $rows
    characterise::fit_highpass $folder 0.0
} -returnCodes error -match glob -result {I_T drifts*}

test highpass-flat {an I_T that does not answer the steps fails} -body {
    set folder [case_folder hp_flat]
    set rows {}
    for {set k 0} {$k <= 3600} {incr k} {
        lappend rows [list [expr {$k * 5e-6}] 150e-12]
    }
    write_rows [file join $folder highpass.dat] $rows
    characterise::fit_highpass $folder 0.0
} -returnCodes error -match glob -result {no rise of I_T*}

test highpass-missing {a run without its table fails} -body {
    characterise::fit_highpass [case_folder hp_missing] 0.0
} -returnCodes error -match glob -result {cannot read */highpass.dat}

test highpass-garbled {a table with a field that is not a number fails} -body {
    set folder [highpass_rise_case hp_garbled 150e-12 100e-6 100e-6]
    set path [file join $folder highpass.dat]
    set lines [split [deck::slurp $path] \n]
    lset lines 400 " 2.0000000000e-03  1.5e-10x"
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    characterise::fit_highpass $folder 0.0
} -returnCodes error -match glob -result {*:401: '1.5e-10x' is not a finite number}

# Low-pass pair
test lowpass-known {gain, weight and both time constants within 0.5%} -body {
    set fit [characterise::fit_lowpass_pair [lowpass_case lp_known 150e-12 4.3 0.985 0.47e-3 0.84e-3] 150e-12]
    list [near [dict get $fit gain] 4.3 1e-6] [near [dict get $fit weight] 0.985 1e-6] \
        [near [dict get $fit tau_c] 0.47e-3 0.005] [near [dict get $fit tau_s] 0.84e-3 0.005] \
        [near [dict get $fit offset] [expr {4.3 * 150e-12 * 0.015}] 1e-6]
} -result {1 1 1 1 1}

test lowpass-weight-above-one {a surround stronger than the centre reads a weight above one} -body {
    set fit [characterise::fit_lowpass_pair [lowpass_case lp_heavy 150e-12 4.3 1.015 0.47e-3 0.84e-3] 150e-12]
    list [near [dict get $fit weight] 1.015 1e-6] [near [dict get $fit tau_c] 0.47e-3 0.005] \
        [near [dict get $fit tau_s] 0.84e-3 0.005]
} -result {1 1 1}

test lowpass-double {twice I_T halves the gain, half the time constants read half} -body {
    set folder [lowpass_case lp_double 150e-12 4.3 0.985 0.235e-3 0.42e-3]
    set fit [characterise::fit_lowpass_pair $folder 300e-12]
    list [near [dict get $fit gain] 2.15 1e-6] [near [dict get $fit tau_c] 0.235e-3 0.005] \
        [near [dict get $fit tau_s] 0.42e-3 0.005]
} -result {1 1 1}

test lowpass-inverted {an iopl that falls after the brighter step fails} -body {
    characterise::fit_lowpass_pair [lowpass_case lp_inverted 150e-12 4.3 0.985 0.47e-3 0.84e-3 -1.0] 150e-12
} -returnCodes error -match glob -result {time constants at the edge*}

test lowpass-drift {a centre current that drifts before the first step fails} -body {
    set folder [case_folder lp_drift]
    set rows {}
    for {set k 0} {$k <= 3600} {incr k} {
        set t [expr {$k * 5e-6}]
        lappend rows [list $t 1e-12 [expr {645e-12 * (1.0 + 20.0 * $t)}]]
    }
    write_rows [file join $folder lowpass_pair.dat] $rows
    characterise::fit_lowpass_pair $folder 150e-12
} -returnCodes error -match glob -result {I_C drifts*}

test lowpass-missing {a run without its table fails} -body {
    characterise::fit_lowpass_pair [case_folder lp_missing] 150e-12
} -returnCodes error -match glob -result {cannot read */lowpass_pair.dat}

test lowpass-garbled {a table with a missing column fails} -body {
    set folder [lowpass_case lp_garbled 150e-12 4.3 0.985 0.47e-3 0.84e-3]
    set channel [open [file join $folder lowpass_pair.dat] a]
    puts $channel " 1.8010000000e-02  1.0e-12"
    close $channel
    characterise::fit_lowpass_pair $folder 150e-12
} -returnCodes error -match glob -result {*:3602: expected 3 numbers*}

# Rectifier
test rectifier-known {gains on either side and the rest current, exactly} -body {
    set fit [characterise::fit_rectifier [rectifier_case rect_known 1.1 0.9 3e-12]]
    list [near [dict get $fit positive] 1.1 1e-6] [near [dict get $fit negative] 0.9 1e-6] \
        [near [dict get $fit gain] 1.0 1e-6] [near [dict get $fit rest] 3e-12 1e-6]
} -result {1 1 1 1}

test rectifier-order {unequal gains are read on their own sides in either order} -body {
    set fit [characterise::fit_rectifier [rectifier_case rect_order 0.9 1.1 3e-12]]
    list [near [dict get $fit positive] 0.9 1e-6] [near [dict get $fit negative] 1.1 1e-6]
} -result {1 1}

test rectifier-double {twice the slope on both sides reads twice the gain} -body {
    near [dict get [characterise::fit_rectifier [rectifier_case rect_double 2.0 2.0 0.0]] gain] 2.0 1e-6
} -result 1

test rectifier-rest-sign {a negative rest current keeps its sign} -body {
    near [dict get [characterise::fit_rectifier [rectifier_case rect_negative 1.0 1.0 -2e-12]] rest] -2e-12 1e-6
} -result 1

test rectifier-one-sided {an output that falls with negative iopl fails} -body {
    characterise::fit_rectifier [rectifier_case rect_one_sided 1.0 -1.0 1e-12]
} -returnCodes error -match glob -result {the rectifier does not rise*}

test rectifier-missing {a run without its table fails} -body {
    characterise::fit_rectifier [case_folder rect_missing]
} -returnCodes error -match glob -result {cannot read */rectifier.dat}

test rectifier-garbled {a table with a field that is not a number fails} -body {
    set folder [rectifier_case rect_garbled 1.0 1.0 1e-12]
    set path [file join $folder rectifier.dat]
    set lines [split [deck::slurp $path] \n]
    lset lines 40 " 0.0000000000e+00  nan"
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    characterise::fit_rectifier $folder
} -returnCodes error -match glob -result {*:41: 'nan' is not a finite number}

# Neuron
test neuron-known {threshold, ramp lag, time constant and refractory time within 0.1%} -body {
    set firsts [neuron_spikes 67e-12 0.44e-3 0.21e-3 1.0 1.2e-12]
    set fit [characterise::fit_neuron [neuron_case nrn_known $firsts 0.33e-3] [rectifier_result 1.0 1.2e-12]]
    list [near [dict get $fit threshold] 67e-12 0.001] [near [dict get $fit lag] 0.21e-3 0.001] \
        [near [dict get $fit tau] 0.44e-3 0.001] [near [dict get $fit refractory] 0.33e-3 0.001]
} -result {1 1 1 1}

test neuron-rectifier-gain {inputs are taken through the rectifier's gain} -body {
    set firsts [neuron_spikes 67e-12 0.44e-3 0.21e-3 1.25 1.2e-12]
    set fit [characterise::fit_neuron [neuron_case nrn_gain $firsts 0.33e-3] [rectifier_result 1.25 1.2e-12]]
    list [near [dict get $fit threshold] 67e-12 0.001] [near [dict get $fit lag] 0.21e-3 0.001] \
        [near [dict get $fit tau] 0.44e-3 0.001]
} -result {1 1 1}

# A rest current of the wrong sign would move the threshold by twice the rest.
test neuron-rest-sign {rest currents of either sign give the same threshold} -body {
    set result {}
    foreach rest {5e-12 -5e-12} {
        set firsts [neuron_spikes 67e-12 0.44e-3 0.21e-3 1.0 $rest]
        set fit [characterise::fit_neuron [neuron_case nrn_rest_$rest $firsts 0.33e-3] [rectifier_result 1.0 $rest]]
        lappend result [near [dict get $fit threshold] 67e-12 0.001] [near [dict get $fit tau] 0.44e-3 0.001]
    }
    set result
} -result {1 1 1 1}

test neuron-double {half the threshold and twice the time constant read so} -body {
    set firsts [neuron_spikes 33.5e-12 0.88e-3 0.21e-3 1.0 1.2e-12]
    set fit [characterise::fit_neuron [neuron_case nrn_double $firsts 0.66e-3] [rectifier_result 1.0 1.2e-12]]
    list [near [dict get $fit threshold] 33.5e-12 0.001] [near [dict get $fit tau] 0.88e-3 0.001] \
        [near [dict get $fit refractory] 0.66e-3 0.001]
} -result {1 1 1}

test neuron-no-spike {a ramp without a spike fails} -body {
    set firsts [lrange [neuron_spikes 67e-12 0.44e-3 0.21e-3 1.0 1.2e-12] 1 end]
    characterise::fit_neuron [neuron_case nrn_no_spike $firsts 0.33e-3] [rectifier_result 1.0 1.2e-12]
} -returnCodes error -match glob -result {no spike from * to 0.006 s}

test neuron-no-reset {a reset that never rises fails} -body {
    set firsts [neuron_spikes 67e-12 0.44e-3 0.21e-3 1.0 1.2e-12]
    set folder [case_folder nrn_no_reset]
    neuron_table [file join $folder neuron.dat] [list [list [lindex $firsts 0] 1.8] {} {}]
    characterise::fit_neuron $folder [rectifier_result 1.0 1.2e-12]
} -returnCodes error -match glob -result {reset never rises*}

test neuron-missing {a run without its table fails} -body {
    characterise::fit_neuron [case_folder nrn_missing] [rectifier_result 1.0 1.2e-12]
} -returnCodes error -match glob -result {cannot read */neuron.dat}

test neuron-garbled {a table with a field that is not a number fails} -body {
    set folder [neuron_case nrn_garbled [neuron_spikes 67e-12 0.44e-3 0.21e-3 1.0 1.2e-12] 0.33e-3]
    set path [file join $folder neuron.dat]
    set lines [split [deck::slurp $path] \n]
    lset lines 9 "[lindex $lines 9 0]  1.8  --  0.0"
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    characterise::fit_neuron $folder [rectifier_result 1.0 1.2e-12]
} -returnCodes error -match glob -result {*:10: '--' is not a finite number}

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
