#!/usr/bin/env tclsh
# Quiescent power of the channel and its controller

source [file join [file dirname [info script]] deck.tcl]

namespace eval power {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Clock of the channel benches
    variable bench_clock 100e3

    # Controller runs: name, clock, spike level, step halved
    # Idle with no spike, the gate holds every edge back. With the spike held
    # high from the start, the controller stays in its refractory state and
    # the gate passes every edge. The run that enters the power figure is
    # also made at twice the step; the others agreed within 0.4% and take the
    # fine step alone, to save CI time.
    variable runs {
        gated_100k    100e3 0 1
        ungated_100k  100e3 1 0
        gated_10meg   10e6  0 0
        ungated_10meg 10e6  1 0
    }

    # Start-up clock and the release of rst_n, between two rising edges
    # The controller reaches idle on the 21st rising edge: the fourth is the
    # first after the release, two pass the reset synchroniser, and sixteen
    # more count out the refractory time and leave it.
    variable fast_clock 10e6
    variable fast_periods 24
    variable reset_time 0.325e-6
    variable idle_edge 21

    # Measured clock periods and the edge window around each crossing
    variable periods 20
    variable before 10e-9
    variable after 15e-9

    # Largest step across an edge, and its double
    variable step 0.5e-9
    variable agreement_pct 5.0
    variable marked_below 1e6

    # Leakage with the clock stopped after the start-up
    variable leakage_settle 10e-6
    variable leakage_span 10e-6

    # Simulations at once
    variable jobs 2

    # Corner's supply, from the sign-off tool
    variable supply {}
}

# Read a wrdata table with one time column
# Returns a list of rows, each a list of numbers.
proc power::read_table {path columns} {
    set text [deck::slurp $path]
    set rows {}
    set number 0
    set previous -1e300
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns + 1} {
            error "$path:$number: expected [expr {$columns + 1}] numbers, found [llength $words]"
        }
        set row [lmap word $words {deck::number $word "$path:$number"}]
        if {[lindex $row 0] <= $previous} {
            error "$path:$number: time does not increase"
        }
        set previous [lindex $row 0]
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: no waveform"
    }
    return $rows
}

# List the clock crossings of the start-up and of the measured periods
# Rising crossings come at whole periods and falling ones half a period
# later. The measured periods start from the low point at tzero.
proc power::crossings {fast_clock fast_periods clock periods} {
    set times {}
    for {set n 0} {$n < $fast_periods} {incr n} {
        lappend times [expr {$n / $fast_clock}] [expr {($n + 0.5) / $fast_clock}]
    }
    set tzero [expr {($fast_periods + 0.75) / $fast_clock}]
    if {$clock > 0} {
        for {set n 0} {$n < $periods} {incr n} {
            lappend times [expr {$tzero + ($n + 0.25) / $clock}] [expr {$tzero + ($n + 0.75) / $clock}]
        }
    }
    return $times
}

# Put a window around each crossing, merging those that overlap
proc power::windows {times before after {from 0.0}} {
    set result {}
    foreach time [lsort -real $times] {
        if {$time < $from} {
            continue
        }
        set start [expr {max(0.0, $time - $before)}]
        set end [expr {$time + $after}]
        if {[llength $result] > 0 && $start <= [lindex $result end 1]} {
            lset result end 1 [expr {max($end, [lindex $result end 1])}]
        } else {
            lappend result [list $start $end]
        }
    }
    return $result
}

# Place step marks every step across each window
proc power::marks {windows step} {
    set points {}
    set level 0
    foreach window $windows {
        lassign $window start end
        set count [expr {int(ceil(($end - $start) / $step - 1e-9))}]
        for {set k 0} {$k <= $count} {incr k} {
            set time [expr {min($end, $start + $k * $step)}]
            if {[llength $points] > 0 && $time <= [lindex $points end-1] + 1e-15} {
                continue
            }
            lappend points $time $level
            set level [expr {1 - $level}]
        }
    }
    return $points
}

# Integrate one column over windows, trapezoid by trapezoid
# The column can be scaled by another column and limited to its positive
# part. The windows must not overlap, and each must lie inside the table.
proc power::integrate {rows column windows {scale {}} {positive 0}} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set windows [lsort -real -index 0 $windows]
    set previous_end -1e300
    foreach window $windows {
        lassign $window start end
        if {$start < $first || $end > $last} {
            error [format "window %.6g to %.6g s lies outside the waveform, %.6g to %.6g s" $start $end $first $last]
        }
        if {$end <= $start || $start < $previous_end} {
            error [format "window %.6g to %.6g s is empty or overlaps another" $start $end]
        }
        set previous_end $end
    }

    set total 0.0
    set count [llength $windows]
    set index 0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$positive && $value < 0} {
            set value 0.0
        }
        if {$scale ne ""} {
            set value [expr {$value * [lindex $row $scale]}]
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            while {$index < $count && [lindex $windows $index 1] <= $t0} {
                incr index
            }
            for {set k $index} {$k < $count} {incr k} {
                lassign [lindex $windows $k] start end
                if {$start >= $time} {
                    break
                }
                set low [expr {max($t0, $start)}]
                set high [expr {min($time, $end)}]
                if {$high <= $low} {
                    continue
                }
                # Linear between the two points
                set slope [expr {($value - $v0) / ($time - $t0)}]
                set a [expr {$v0 + $slope * ($low - $t0)}]
                set b [expr {$v0 + $slope * ($high - $t0)}]
                set total [expr {$total + 0.5 * ($a + $b) * ($high - $low)}]
            }
        }
        set previous [list $time $value]
    }
    return $total
}

# Add up the length of windows
proc power::span {windows} {
    set total 0.0
    foreach window $windows {
        set total [expr {$total + [lindex $window 1] - [lindex $window 0]}]
    }
    return $total
}

# Find the crossings of a level, each at the first point past it
proc power::edges {rows column level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set times {}
    set previous {}
    foreach row $rows {
        set value [lindex $row $column]
        if {$previous ne ""} {
            if {$direction eq "rise" && $previous < $level && $value >= $level} {
                lappend times [lindex $row 0]
            } elseif {$direction eq "fall" && $previous > $level && $value <= $level} {
                lappend times [lindex $row 0]
            }
        }
        set previous $value
    }
    return $times
}

# Count the times that fall inside windows
proc power::inside {times windows} {
    set count 0
    foreach time $times {
        foreach window $windows {
            if {$time >= [lindex $window 0] && $time <= [lindex $window 1]} {
                incr count
                break
            }
        }
    }
    return $count
}

# Read a column at a time, from the last point at or before it
proc power::value_at {rows column time} {
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
        error [format "no point at %.6g s" $time]
    }
    set result {}
    foreach row $rows {
        if {[lindex $row 0] > $time} {
            break
        }
        set result [lindex $row $column]
    }
    return $result
}

# Share the energy of a controller run among its clocks
# The columns after time are the supply voltage, the supply source's current
# and the clock pin's current. The source's current is negative while it
# delivers power. The charge into the clock pin is counted as drawn from the
# same supply, as a clock driver on that supply would draw it, and the
# leakage over the windows is taken off.
proc power::energy_per_clock {rows windows clocks leakage_w} {
    if {$clocks <= 0} {
        error "no clock period to share the energy"
    }
    set supply [expr {-[integrate $rows 2 $windows 1]}]
    set pin [integrate $rows 3 $windows 1 1]
    set energy [expr {($supply + $pin - $leakage_w * [span $windows]) / $clocks}]
    if {$energy <= 0} {
        error [format "energy per clock is %.4g J, not positive" $energy]
    }
    return $energy
}

# Average the supply power over one stretch
proc power::mean_power {rows from to} {
    set power [expr {-[integrate $rows 2 [list [list $from $to]] 1] / ($to - $from)}]
    if {$power <= 0} {
        error [format "supply power is %.4g W, not positive" $power]
    }
    return $power
}

# Compare the energies at two steps, in percent of the finer
proc power::change_pct {coarse fine} {
    if {$fine <= 0} {
        error "the finer step gives no positive energy"
    }
    return [expr {100.0 * abs($coarse - $fine) / $fine}]
}

# Read one 'name = number' figure from a log
proc power::read_figure {text name} {
    set values [regexp -all -inline -line "^$name = (.*)\$" $text]
    if {[llength $values] == 0} {
        error "no $name figure"
    }
    if {[llength $values] > 2} {
        error "$name is printed twice"
    }
    return [deck::number [string trim [lindex $values 1]] $name]
}

# Fail on an ngspice log that reports an error
proc power::check_log {path} {
    set text [deck::slurp $path]
    if {[regexp -line {^.*(Error|error:|ERROR).*$} $text line]} {
        error "$path: [string trim $line]"
    }
    return $text
}

# Choose the timing of one controller run
# Returns tzero, tstop, the largest step and the step marks. Below
# marked_below the step is held small only across the edges, by marks, and
# grows to a tenth of a period between them. Faster clocks are stepped at it
# throughout, which takes fewer points. With no clock, the run settles and
# then reads the leakage.
proc power::run_timing {clock step} {
    variable fast_clock
    variable fast_periods
    variable periods
    variable before
    variable after
    variable leakage_settle
    variable leakage_span
    variable marked_below

    set tzero [expr {($fast_periods + 0.75) / $fast_clock}]
    set marked [windows [crossings $fast_clock $fast_periods $clock $periods] $before $after]
    if {$clock <= 0} {
        set tmax [expr {$leakage_span / 20.0}]
        set tstop [expr {$tzero + $leakage_settle + $leakage_span + $tmax}]
        return [list $tzero $tstop $tmax [marks $marked $step]]
    }
    set tstop [expr {$tzero + $periods / $clock + $after}]
    if {$clock < $marked_below} {
        return [list $tzero $tstop [expr {0.1 / $clock}] [marks $marked $step]]
    }
    return [list $tzero $tstop $step {}]
}

# Write the controller deck for one run
proc power::write_controller {path table clock spike step} {
    variable root
    variable fast_clock
    variable fast_periods
    variable reset_time

    lassign [run_timing $clock $step] tzero tstop tmax marks
    if {[llength $marks] == 0} {
        set marks {0 0}
    }
    set lines {}
    for {set k 0} {$k < [llength $marks]} {incr k 16} {
        lappend lines "+ [join [lmap value [lrange $marks $k [expr {$k + 15}]] {format %.9g $value}]]"
    }

    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set body [deck::slurp [file join $root benches controller_energy.sp]]
    set body [string map [list \
        @CELLS@ $cells \
        @CONTROLLER@ [file join $root build aer_handshake.spice] \
        @FCLK@ [format %.6g $clock] \
        @FFAST@ [format %.6g $fast_clock] \
        @NFAST@ $fast_periods \
        @TRST@ [format %.6g $reset_time] \
        @SPIKE@ $spike \
        @MARKS@ "\n[join $lines \n]\n+ " \
        @TMAX@ [format %.6g $tmax] \
        @TSTOP@ [format %.9g $tstop] \
        @DATA@ [file tail $table]] $body]
    set lines [split $body \n]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
}

# Write the channel deck
proc power::write_channel {path} {
    variable root
    set lines [split [deck::inline [file join $root benches power.sp] $root] \n]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
}

# Note the end of one simulation
proc power::finished {pipe} {
    variable running
    variable failures
    variable done

    lassign [dict get $running $pipe] name start log
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    dict unset running $pipe
    if {[catch {close $pipe} message]} {
        lappend failures "$name ($message)"
    }
    puts [format "power: %s finished in %.0f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    flush stdout
    set done $name
}

# Run decks in the run folder with ngspice, a few at a time
proc power::simulate {dir names} {
    variable jobs
    variable running
    variable failures
    variable done

    set running [dict create]
    set failures {}
    set queue $names
    set here [pwd]
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            set queue [lassign $queue name]
            set log [open [file join $dir $name.log] w]
            cd $dir
            set pipe [open |[list ngspice -b $name.sp 2>@1] r]
            cd $here
            fconfigure $pipe -blocking 0
            dict set running $pipe [list $name [clock milliseconds] $log]
            fileevent $pipe readable [list power::finished $pipe]
        }
        vwait [namespace current]::done
    }
    if {[llength $failures] > 0} {
        error "ngspice failed on [join $failures {, }]; see the logs in $dir"
    }
    foreach name $names {
        check_log [file join $dir $name.log]
    }
}

# Read a controller table that must reach tstop
proc power::read_run {dir name tstop} {
    set rows [read_table [file join $dir $name.dat] 5]
    if {[lindex $rows end 0] < $tstop * (1 - 1e-6)} {
        error "$name: the transient stopped at [lindex $rows end 0] s"
    }
    return $rows
}

# Check the controller's state through a run
# Idle must come on its own rising edge of the start-up clock and hold, and
# the gate must then pass no edge; the refractory state must hold from the
# start with every measured edge passed.
proc power::check_state {name rows tzero windows periods expected} {
    variable fast_clock
    variable idle_edge

    set vdd [value_at $rows 1 $tzero]
    set level [expr {$vdd / 2}]
    set falls [edges $rows 4 $level fall]
    set rises [edges $rows 4 $level rise]
    set passed [inside [edges $rows 5 $level rise] $windows]
    if {$expected eq "idle"} {
        set due [expr {$idle_edge / $fast_clock}]
        if {[llength $falls] != 1 || [llength $rises] != 0
                || abs([lindex $falls 0] - $due) > 0.5 / $fast_clock} {
            error [format "%s: reset must fall once, on the edge at %.3f us, and stay low; it fell at {%s} and rose at {%s}" \
                $name [expr {$due * 1e6}] $falls $rises]
        }
        if {$passed != 0} {
            error "$name: the gate passed $passed edges in idle"
        }
    } else {
        if {[llength $falls] != 0 || [value_at $rows 4 $tzero] < $level} {
            error "$name: reset must stay high in the refractory state; it fell at {$falls}"
        }
        if {$passed != $periods} {
            error "$name: the gate passed $passed of $periods edges"
        }
    }
}

# Check that a run's supply sits at the corner's voltage
proc power::check_supply {name rows time} {
    variable supply
    if {$supply eq ""} {
        error "the corner's supply voltage is not known"
    }
    set vdd [value_at $rows 1 $time]
    if {abs($vdd - $supply) > 1e-6} {
        error "$name: the controller's supply is $vdd V, not the corner's $supply V"
    }
}

# Measure the energy per clock of one controller run
proc power::controller_energy {dir name clock spike step leakage_w} {
    variable fast_clock
    variable fast_periods
    variable periods
    variable before
    variable after

    lassign [run_timing $clock $step] tzero tstop
    set rows [read_run $dir $name $tstop]
    check_supply $name $rows $tzero
    set windows [windows [crossings $fast_clock $fast_periods $clock $periods] $before $after $tzero]
    check_state $name $rows $tzero $windows $periods [expr {$spike ? "refractory" : "idle"}]
    return [energy_per_clock $rows $windows $periods $leakage_w]
}

# Measure the leakage with the clock stopped in idle
proc power::leakage {dir name step} {
    variable leakage_settle
    variable leakage_span

    lassign [run_timing 0 $step] tzero tstop
    set rows [read_run $dir $name $tstop]
    check_supply $name $rows $tzero
    check_state $name $rows $tzero {} 0 idle
    set from [expr {$tzero + $leakage_settle}]
    return [mean_power $rows $from [expr {$from + $leakage_span}]]
}

proc power::main {} {
    variable root
    variable runs
    variable step
    variable agreement_pct
    variable bench_clock
    variable jobs
    variable supply

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set; run this bench through signoff"
        }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set corner $::env(SIGNOFF_CORNER)
    set supply [deck::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
    file mkdir $dir

    # Check the build
    foreach {product sources} {
        build/aer_handshake.spice {rtl/aer_handshake.sv scripts/aer_netlist.tcl}
        build/aer_cosim.so {rtl/aer_handshake.sv rtl/aer_cosim.sv}
    } {
        set path [file join $root $product]
        if {![file isfile $path]} {
            error "$path: no such file; run make build"
        }
        foreach source $sources {
            if {[file mtime [file join $root $source]] > [file mtime $path]} {
                error "$path is older than $source; run make build"
            }
        }
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset wr_singlescale\nset numdgt=10"
    close $channel

    # Write every deck
    set sizes [list double [expr {2 * $step}] single $step]
    write_channel [file join $dir channel.sp]
    write_controller [file join $dir leakage.sp] [file join $dir leakage.dat] 0 0 [expr {2 * $step}]
    set names {channel leakage}
    foreach {name clock spike halved} $runs {
        foreach {label size} $sizes {
            if {$label eq "double" && !$halved} {
                continue
            }
            write_controller [file join $dir ${name}_$label.sp] [file join $dir ${name}_$label.dat] $clock $spike $size
            lappend names ${name}_$label
        }
    }

    # Run them
    set labels [lmap {name clock spike halved} $runs {set name}]
    set checked {}
    foreach {name clock spike halved} $runs {
        if {$halved} {
            lappend checked $name
        }
    }
    puts [format "power at %s: the channel over 20 ms, the controller's leakage, and its %s runs at %.2f ns steps across the edges (%s also at %.2f ns), %d at a time" \
        $corner [join $labels {, }] [expr {$step * 1e9}] [join $checked {, }] [expr {2 * $step * 1e9}] $jobs]
    flush stdout
    simulate $dir $names

    # Measure
    set channel_w [expr {1e-9 * [read_figure [deck::slurp [file join $dir channel.log]] quiescent_nw]}]
    set leakage_w [leakage $dir leakage [expr {2 * $step}]]
    set energies [dict create]
    foreach {name clock spike halved} $runs {
        foreach {label size} $sizes {
            if {$label eq "double" && !$halved} {
                continue
            }
            dict set energies $name $label [controller_energy $dir ${name}_$label $clock $spike $size $leakage_w]
        }
    }

    # Check the step and print the controller's figures
    set failed {}
    puts [format "power at %s: %-14s %10s %10s %8s" $corner "energy, fJ" "[format %.2f [expr {2 * $step * 1e9}]] ns" "[format %.2f [expr {$step * 1e9}]] ns" change]
    foreach name $checked {
        set coarse [dict get $energies $name double]
        set fine [dict get $energies $name single]
        set change [change_pct $coarse $fine]
        puts [format "power at %s: %-14s %10.3f %10.3f %7.2f%%" $corner $name [expr {$coarse * 1e15}] [expr {$fine * 1e15}] $change]
        if {$change > $agreement_pct} {
            lappend failed $name
        }
    }
    foreach {name clock spike halved} $runs {
        set fine [dict get $energies $name single]
        puts [format "controller_energy_%s_fj = %.4f" $name [expr {$fine * 1e15}]]
        if {$halved} {
            puts [format "controller_energy_%s_double_step_fj = %.4f" $name [expr {[dict get $energies $name double] * 1e15}]]
        }
        puts [format "controller_%s_nw = %.4f" $name [expr {1e9 * ($fine * $clock + $leakage_w)}]]
    }
    puts [format "controller_leakage_nw = %.4f" [expr {$leakage_w * 1e9}]]
    if {[llength $failed] > 0} {
        error "halving the step moved the energy by more than $agreement_pct% in [join $failed {, }]"
    }

    # Quiescent power with the gated controller at the benches' clock
    # The channel run clocks its controller in d_cosim, which draws nothing
    # from the supply, so the two parts add without overlap.
    set controller_w [expr {[dict get $energies gated_100k single] * $bench_clock + $leakage_w}]
    puts [format "channel_nw = %.4f" [expr {$channel_w * 1e9}]]
    puts [format "quiescent_nw = %.4f" [expr {($channel_w + $controller_w) * 1e9}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {power::main} message]} {
        puts stderr "power: $message"
        exit 1
    }
}
