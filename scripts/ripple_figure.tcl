#!/usr/bin/env tclsh
# Ripple figure

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval ripple {
    variable step 0.5e-6
    variable tau 0.1e-3
    variable start 10e-3
    variable stop 20e-3
    variable slack 1e-9

    # Cases as name, file and period of the stimulus (0 for none)
    variable cases {
        steady   steady.dat      0
        contrast contrast.dat    3.333333333333333e-3
        1k       ripple_1k.dat   1e-3
        100k     ripple_100k.dat 1e-5
    }
}

# Read one wrdata file
# Each line holds whitespace-separated numbers, the time in s first and the
# current in A second. Further columns (wrdata repeats the time ahead of each
# extra vector) must be numbers too but are not used. Blank lines are skipped.
proc ripple::read_samples {path} {
    variable slack
    variable stop

    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] < 2} {
            error "$path:$number: expected a time and a current, found '$line'"
        }
        foreach field $fields {
            deck::number $field $path:$number
        }
        lassign $fields time value
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "$path:$number: time $time runs backwards"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }

    if {[llength $times] < 2} {
        error "$path: holds no samples"
    }
    if {[lindex $times 0] > $slack || [lindex $times end] < $stop - $slack} {
        error "$path: covers [lindex $times 0] to [lindex $times end] s, not 0 to $stop s"
    }
    return [list $times $values]
}

# Advance a first-order low-pass over one linear stretch of input
# The series keep the update exact for steps far below tau, where
# 1 - exp(-u) would cancel.
proc ripple::advance {output from to span tau} {
    set u [expr {$span / $tau}]
    if {$u < 1e-3} {
        set decay [expr {$u * (1.0 - $u / 2.0 * (1.0 - $u / 3.0))}]
        set ramp [expr {$u / 2.0 * (1.0 - $u / 3.0 * (1.0 - $u / 4.0))}]
    } else {
        set decay [expr {1.0 - exp(-$u)}]
        set ramp [expr {1.0 - $decay / $u}]
    }
    return [expr {$output + $decay * ($from - $output) + $ramp * ($to - $from)}]
}

# Low-pass the samples and read the output on a uniform grid
# The filter runs on the simulator's own points with the current linear
# between them, and only its output is taken on the grid. Current spikes a
# few ns wide at the ripple edges keep their charge this way, where sampling
# the input on the grid would catch or miss them by phase.
proc ripple::lowpass_on_grid {times values tau step stop} {
    set count [expr {int(round($stop / $step))}]
    set grid {}
    set k 0
    set t0 [lindex $times 0]
    set x0 [lindex $values 0]
    set y0 $x0

    while {$k <= $count && $k * $step <= $t0} {
        lappend grid $y0
        incr k
    }

    foreach t1 [lrange $times 1 end] x1 [lrange $values 1 end] {
        if {$t1 > $t0} {
            set span [expr {$t1 - $t0}]
            while {$k <= $count && $k * $step <= $t1} {
                set offset [expr {$k * $step - $t0}]
                set xg [expr {$x0 + ($x1 - $x0) * $offset / $span}]
                lappend grid [advance $y0 $x0 $xg $offset $tau]
                incr k
            }
            set y0 [advance $y0 $x0 $x1 $span $tau]
        }
        set t0 $t1
        set x0 $x1
        if {$k > $count} {
            break
        }
    }

    if {$k <= $count} {
        error "samples end at $t0 s, before $stop s"
    }
    return $grid
}

# Find the grid span of whole periods
proc ripple::window {step start stop period} {
    set end $stop
    if {$period > 0} {
        set periods [expr {floor(($stop - $start) / $period + 1e-6)}]
        set end [expr {$start + $periods * $period}]
    }
    return [list [expr {int(round($start / $step))}] [expr {int(round($end / $step))}]]
}

# Average the grid over the window
proc ripple::window_mean {grid step start stop} {
    lassign [window $step $start $stop 0] first last
    set sum 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set weight [expr {($k == $first || $k == $last) ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * [lindex $grid $k]}]
    }
    return [expr {$sum / ($last - $first)}]
}

# Take the peak absolute deviation over whole periods
proc ripple::peak_deviation {grid step start stop period reference} {
    lassign [window $step $start $stop $period] first last
    set peak 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set deviation [expr {abs([lindex $grid $k] - $reference)}]
        if {$deviation > $peak} {
            set peak $deviation
        }
    }
    return $peak
}

# Measure one folder
proc ripple::figures {folder} {
    variable cases
    variable step
    variable tau
    variable start
    variable stop

    foreach {name file period} $cases {
        lassign [read_samples [file join $folder $file]] times values
        set grids($name) [lowpass_on_grid $times $values $tau $step $stop]
    }

    set steady [window_mean $grids(steady) $step $start $stop]
    set result [dict create steady_a $steady]
    foreach {name file period} $cases {
        dict set result $name [peak_deviation $grids($name) $step $start $stop $period $steady]
    }

    # Treat a contrast deviation at rounding level as zero
    set floor [expr {max(1e-9 * abs($steady), 1e-21)}]
    if {[dict get $result contrast] <= $floor} {
        error "the contrast run does not deviate from steady light, so no ratio can be formed"
    }
    dict set result ratio_1k [expr {[dict get $result 1k] / [dict get $result contrast]}]
    dict set result ratio_100k [expr {[dict get $result 100k] / [dict get $result contrast]}]
    return $result
}

# Print the figures
proc ripple::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: ripple_figure.tcl ?folder?"
        return 2
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "ripple_figure: give a folder or set SIGNOFF_DIR"
        return 2
    }

    if {[catch {figures $folder} result]} {
        puts stderr "ripple_figure: $result"
        return 1
    }

    foreach {label key} {
        dev_steady_pa steady dev_contrast_pa contrast dev_1k_pa 1k dev_100k_pa 100k
    } {
        puts [format "%s = %.6g" $label [expr {[dict get $result $key] * 1e12}]]
    }
    puts [format "ratio_1k = %.6g" [dict get $result ratio_1k]]
    puts [format "ratio_100k = %.6g" [dict get $result ratio_100k]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [ripple::main $::argv]
}
