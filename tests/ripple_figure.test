# Ripple figure tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts ripple_figure.tcl]
source $script

set pi [expr {acos(-1.0)}]
set tau 0.1e-3
set step 0.5e-6
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ripple_figure_test_[pid]]
file mkdir $scratch

# Known answers
proc gain {frequency} {
    global pi tau
    return [expr {1.0 / sqrt(1.0 + pow(2.0 * $pi * $frequency * $tau, 2))}]
}

# Peak of a full-wave rectified sine after the low-pass, from its Fourier series
proc rectified_peak {amplitude frequency} {
    global pi tau
    set omega [expr {2.0 * $pi * $frequency}]
    set peak 0.0
    for {set i 0} {$i < 2000} {incr i} {
        set t [expr {$i / 2000.0 / (2.0 * $frequency)}]
        set sum [expr {2.0 / $pi}]
        for {set k 1} {$k <= 200} {incr k} {
            set w [expr {2.0 * $k * $omega}]
            set g [expr {1.0 / sqrt(1.0 + pow($w * $tau, 2))}]
            set sum [expr {$sum - 4.0 / $pi * $g * cos($w * $t - atan($w * $tau)) / (4.0 * $k * $k - 1.0)}]
        }
        if {$sum > $peak} {
            set peak $sum
        }
    }
    return [expr {$amplitude * $peak}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Sample times like a simulator's, with fixed pseudo-random steps
proc base_times {stop} {
    set seed 12345
    set t 0.0
    set times {}
    while {$t < $stop} {
        lappend times $t
        set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
        set t [expr {$t + 0.3e-6 + 3.7e-6 * $seed / 2147483648.0}]
    }
    lappend times $stop
    return $times
}

# Waveforms
proc square {t period} {
    set edge 5e-9
    set phase [expr {fmod($t, $period)}]
    set half [expr {$period / 2.0}]
    if {$phase < $edge} {
        return [expr {-1.0 + 2.0 * $phase / $edge}]
    } elseif {$phase < $half} {
        return 1.0
    } elseif {$phase < $half + $edge} {
        return [expr {1.0 - 2.0 * ($phase - $half) / $edge}]
    }
    return -1.0
}

proc square_corners {period stop} {
    set corners {}
    for {set n 0} {$n * $period < $stop} {incr n} {
        set t [expr {$n * $period}]
        foreach shift [list 0 5e-9 [expr {$period / 2.0}] [expr {$period / 2.0 + 5e-9}]] {
            if {$t + $shift <= $stop} {
                lappend corners [expr {$t + $shift}]
            }
        }
    }
    return $corners
}

# Write one wrdata-style file from a lambda of t
proc write_case {path waveform {extra {}}} {
    set times [lsort -real -unique [concat [base_times 20e-3] $extra]]
    set channel [open $path w]
    foreach t $times {
        puts $channel [format " %.15e  %.15e" $t [apply $waveform $t]]
    }
    close $channel
}

proc sine {amplitude frequency {offset 0.0}} {
    list t "expr {$offset + $amplitude * sin(2.0 * acos(-1.0) * $frequency * \$t)}"
}

proc make_folder {name steady contrast ripple_1k ripple_100k {corners_100k {}}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write_case [file join $folder steady.dat] $steady
    write_case [file join $folder contrast.dat] $contrast
    write_case [file join $folder ripple_1k.dat] $ripple_1k
    write_case [file join $folder ripple_100k.dat] $ripple_100k $corners_100k
    return $folder
}

proc run_script {args} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args} output options]} {
        set status 1
        lassign [dict get $options -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} {
            set status $code
        }
    }
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return -code error "no $name in: $output"
    }
    return $value
}

# Filter and peak on one waveform
proc filtered_peak {path period} {
    global tau step
    lassign [ripple::read_samples $path] times values
    set grid [ripple::lowpass_on_grid $times $values $tau $step 20e-3]
    ripple::peak_deviation $grid $step 10e-3 20e-3 $period 0.0
}

test lowpass-sine-1k {a 1 kHz sine comes out at the filter's gain} -body {
    write_case [file join $scratch sine_1k.dat] [sine 10e-12 1e3]
    set peak [filtered_peak [file join $scratch sine_1k.dat] 1e-3]
    near $peak [expr {10e-12 * [gain 1e3]}] 0.005
} -result 1

test lowpass-sine-300 {a 300 Hz sine comes out at the filter's gain} -body {
    write_case [file join $scratch sine_300.dat] [sine 10e-12 300]
    set peak [filtered_peak [file join $scratch sine_300.dat] [expr {1.0 / 300}]]
    near $peak [expr {10e-12 * [gain 300]}] 0.005
} -result 1

test lowpass-square-100k {a 100 kHz square leaves A tanh(T / 4 tau)} -body {
    write_case [file join $scratch square_100k.dat] {t {expr {4e-12 * [square $t 1e-5]}}} [square_corners 1e-5 20e-3]
    set peak [filtered_peak [file join $scratch square_100k.dat] 1e-5]
    near $peak [expr {4e-12 * tanh(1e-5 / (4.0 * $tau))}] 0.01
} -result 1

test lowpass-edge-charge {spikes of 20 ns between grid points keep their charge} -body {
    # Each spike ends on a grid point 2.5 us into each 5 us period.
    set corners {}
    for {set n 0} {$n < 4000} {incr n} {
        set centre [expr {$n * 5e-6 + 2.49e-6}]
        lappend corners [expr {$centre - 10e-9}] $centre [expr {$centre + 10e-9}]
    }
    set spikes {t {
        set centre [expr {floor(($t - 2.49e-6) / 5e-6 + 0.5) * 5e-6 + 2.49e-6}]
        expr {100e-12 * max(0.0, 1.0 - abs($t - $centre) / 10e-9)}
    }}
    write_case [file join $scratch spikes.dat] $spikes $corners
    set peak [filtered_peak [file join $scratch spikes.dat] 5e-6]
    set charge [expr {100e-12 * 10e-9}]
    near $peak [expr {$charge / $tau / (1.0 - exp(-5e-6 / $tau))}] 0.005
} -result 1

test steady-mean {the steady value is the mean of the low-passed run} -body {
    write_case [file join $scratch steady_mean.dat] [sine 1e-12 1e3 42e-12]
    lassign [ripple::read_samples [file join $scratch steady_mean.dat]] times values
    set grid [ripple::lowpass_on_grid $times $values $tau $step 20e-3]
    near [ripple::window_mean $grid $step 10e-3 20e-3] 42e-12 0.001
} -result 1

test offset-above-signal {an offset larger than the signal still gives the deviation} -body {
    set folder [make_folder offset {t {expr {50e-12}}} [sine 5e-12 300 50e-12] [sine 1e-12 1e3 50e-12] \
        {t {expr {50e-12 + 2e-12 * [square $t 1e-5]}}} [square_corners 1e-5 20e-3]]
    set result [ripple::figures $folder]
    list [expr {[dict get $result steady] < 1e-18}] \
        [near [dict get $result contrast] [expr {5e-12 * [gain 300]}] 0.005] \
        [near [dict get $result 1k] [expr {1e-12 * [gain 1e3]}] 0.005] \
        [near [dict get $result 100k] [expr {2e-12 * tanh(1e-5 / (4.0 * $tau))}] 0.01]
} -result {1 1 1 1}

test zero-offset {with no offset the rectified signal sets the deviation} -body {
    set folder [make_folder zero {t {expr {0.0}}} \
        {t {expr {abs(5e-12 * sin(2.0 * acos(-1.0) * 300 * $t))}}} \
        {t {expr {abs(1e-12 * sin(2.0 * acos(-1.0) * 1e3 * $t))}}} \
        {t {expr {0.0}}}]
    set result [ripple::figures $folder]
    list [near [dict get $result contrast] [rectified_peak 5e-12 300] 0.005] \
        [near [dict get $result 1k] [rectified_peak 1e-12 1e3] 0.005] \
        [dict get $result 100k]
} -result {1 1 0.0}

test order-ripple-small {a ripple smaller than the contrast gives a ratio below 1} -body {
    set folder [make_folder small {t {expr {20e-12}}} [sine 8e-12 300 20e-12] [sine 2e-12 1e3 20e-12] \
        {t {expr {20e-12}}}]
    set result [ripple::figures $folder]
    near [dict get $result ratio_1k] [expr {2.0 * [gain 1e3] / (8.0 * [gain 300])}] 0.01
} -result 1

test order-ripple-large {a ripple larger than the contrast gives a ratio above 1} -body {
    set folder [make_folder large {t {expr {20e-12}}} [sine 2e-12 300 20e-12] [sine 8e-12 1e3 20e-12] \
        {t {expr {20e-12}}}]
    set result [ripple::figures $folder]
    near [dict get $result ratio_1k] [expr {8.0 * [gain 1e3] / (2.0 * [gain 300])}] 0.01
} -result 1

test sign {the deviation counts a dip below steady and a rise above it alike} -body {
    set folder [make_folder sign {t {expr {20e-12}}} [sine 4e-12 300 20e-12] \
        {t {expr {$t < 15e-3 ? 21e-12 : 17e-12}}} \
        {t {expr {$t < 15e-3 ? 23e-12 : 19e-12}}}]
    set result [ripple::figures $folder]
    list [near [dict get $result 1k] 3e-12 0.005] [near [dict get $result 100k] 3e-12 0.005]
} -result {1 1}

test script-prints {the script prints the six figures in order} -body {
    set folder [file join $scratch small]
    lassign [run_script $folder] status output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = [-+0-9.eE]+$} $line -> name]} {
            lappend names $name
        }
    }
    list $status $names [near [figure $output ratio_1k] [expr {2.0 * [gain 1e3] / (8.0 * [gain 300])}] 0.01]
} -result {0 {dev_steady_pa dev_contrast_pa dev_1k_pa dev_100k_pa ratio_1k ratio_100k} 1}

test script-env {the script reads SIGNOFF_DIR without an argument} -body {
    set env(SIGNOFF_DIR) [file join $scratch large]
    lassign [run_script] status output
    unset env(SIGNOFF_DIR)
    list $status [near [figure $output ratio_1k] [expr {8.0 * [gain 1e3] / (2.0 * [gain 300])}] 0.01]
} -result {0 1}

test script-missing {a missing file fails} -body {
    set folder [file join $scratch missing]
    file copy [file join $scratch small] $folder
    file delete [file join $folder ripple_100k.dat]
    lassign [run_script $folder] status output
    list [expr {$status != 0}] [string match *ripple_100k.dat* $output]
} -result {1 1}

test script-garbled {a line that is not numbers fails} -body {
    set folder [file join $scratch garbled]
    file copy [file join $scratch small] $folder
    set channel [open [file join $folder contrast.dat] a]
    puts $channel "1.0e-3 abc"
    close $channel
    lassign [run_script $folder] status output
    list [expr {$status != 0}] [string match *contrast.dat* $output]
} -result {1 1}

test script-empty {an empty file fails} -body {
    set folder [file join $scratch empty]
    file copy [file join $scratch small] $folder
    close [open [file join $folder steady.dat] w]
    lassign [run_script $folder] status output
    list [expr {$status != 0}] [string match *steady.dat* $output]
} -result {1 1}

test script-short {a file that ends before 20 ms fails} -body {
    set folder [file join $scratch short]
    file copy [file join $scratch small] $folder
    set channel [open [file join $folder ripple_1k.dat] w]
    foreach t [base_times 15e-3] {
        puts $channel [format "%.15e %.15e" $t 20e-12]
    }
    close $channel
    lassign [run_script $folder] status output
    list [expr {$status != 0}] [string match *ripple_1k.dat* $output]
} -result {1 1}

test script-nan {a value that is not finite fails} -body {
    set folder [file join $scratch nan]
    file copy [file join $scratch small] $folder
    set channel [open [file join $folder ripple_1k.dat] a]
    puts $channel "2.0e-2 nan"
    close $channel
    lassign [run_script $folder] status output
    expr {$status != 0}
} -result 1

test script-zero-contrast {a contrast run equal to steady light fails} -body {
    set folder [make_folder flat {t {expr {20e-12}}} {t {expr {20e-12}}} [sine 2e-12 1e3 20e-12] \
        {t {expr {20e-12}}}]
    lassign [run_script $folder] status output
    list [expr {$status != 0}] [string match *contrast* $output]
} -result {1 1}

# Report and clean up
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
