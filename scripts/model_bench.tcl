# Model against the transistor channel

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts deck.tcl]

namespace eval modelbench {
    variable seed 20261222
    variable count 10
    variable start 3e-3
    variable period 4e-3
    variable mean 1e-9
    variable edge 10e-6
}

# Draw the steps
# Contrasts are uniform from 20% to 40% and the steps alternate ON and OFF,
# so the light stays within a factor of two of its mean.
proc modelbench::steps {} {
    variable seed
    variable count
    variable start
    variable period
    expr {srand($seed)}
    set steps {}
    for {set k 0} {$k < $count} {incr k} {
        set contrast [expr {0.2 + 0.2 * rand()}]
        set sign [expr {$k % 2 == 0 ? 1 : -1}]
        lappend steps [list [expr {$start + $k * $period}] [expr {$sign * $contrast}]]
    }
    return $steps
}

# Photocurrent points of the steps
proc modelbench::points {steps} {
    variable mean
    variable edge
    set level $mean
    set points [list 0 $level]
    foreach step $steps {
        lassign $step time contrast
        lappend points $time $level
        set level [expr {$level * (1.0 + $contrast)}]
        lappend points [expr {$time + $edge}] $level
    }
    variable start
    variable count
    variable period
    lappend points [expr {$start + $count * $period}] $level
    return $points
}

# Rising edges of one column of a wrdata table
proc modelbench::rising_edges {path level} {
    set text [deck::slurp $path]
    set edges {}
    set previous {}
    set rows 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
            error "unexpected line in $path: $line"
        }
        lassign $words time value
        if {$previous ne "" && $previous < $level && $value >= $level} {
            lappend edges $time
        }
        set previous $value
        incr rows
    }
    if {$rows < 2} {
        error "no waveform in $path"
    }
    return $edges
}

# First-spike latency of every step
# A step without a request before the next step fails the bench.
proc modelbench::latencies {edges steps period} {
    set latencies {}
    foreach step $steps {
        set time [lindex $step 0]
        set first {}
        foreach edge $edges {
            if {$edge > $time && $edge <= $time + $period} {
                set first $edge
                break
            }
        }
        if {$first eq ""} {
            error [format "no request within %.1f ms of the step at %.1f ms" [expr {$period * 1e3}] [expr {$time * 1e3}]]
        }
        lappend latencies [expr {$first - $time}]
    }
    return $latencies
}

proc modelbench::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Error of the model's mean latency against the transistors', in percent
proc modelbench::error_pct {model transistors} {
    set reference [mean $transistors]
    if {$reference <= 0} {
        error "transistor latency is not positive"
    }
    return [expr {100.0 * abs([mean $model] - $reference) / $reference}]
}

# Write the transistor deck
proc modelbench::write_deck {path root points tstop} {
    set body [deck::inline [file join $root benches model_steps.sp] $root]
    set lines [split $body \n]
    set pwl [join [lmap value $points {format %.6g $value}] " "]
    set text [string map [list @POINTS@ $pwl @TSTOP@ [format %.6g $tstop]] [join [lrange $lines 1 end] \n]]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel $text
    close $channel
}

proc modelbench::fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc modelbench::main {root} {
    variable count
    variable start
    variable period

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            fail "$name is not set; run this bench through signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)

    # Fit the model's parameters
    puts "model bench at $corner: characterising the blocks"
    flush stdout
    set params [file join $dir fitted.params]
    if {[catch {exec tclsh [file join $root model characterise.tcl] $params >@stdout 2>@stderr} message]} {
        fail "characterisation failed: $message"
    }

    # Run the transistor channel
    set steps [steps]
    set points [points $steps]
    set tstop [expr {$start + $count * $period}]
    set deck [file join $dir model_steps.sp]
    write_deck $deck $root $points $tstop
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset wr_singlescale"
    close $channel
    puts [format "model bench at %s: running the transistor channel (%.0f ms)" $corner [expr {$tstop * 1e3}]]
    flush stdout
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b model_steps.sp > model_steps.log 2>@1} message]
    cd $here
    set log [deck::slurp [file join $dir model_steps.log]]
    if {$status || [regexp -line {^.*(Error|error:).*$} $log bad]} {
        fail "ngspice failed on model_steps.sp (see model_steps.log)"
    }
    set transistor_edges [rising_edges [file join $dir model_steps.dat] 0.9]

    # Run the model
    puts "model bench at $corner: running the model"
    flush stdout
    set stimulus [file join $dir stimulus.pwl]
    set channel [open $stimulus w]
    puts $channel "# time_s iph_A"
    foreach {time value} $points {
        puts $channel [format "%.6g %.6g" $time $value]
    }
    close $channel
    source [file join $root model model.tcl]
    set model_edges [model::simulate $params $stimulus [file join $dir model] 100e3]

    # Compare the latencies
    set transistors [latencies $transistor_edges $steps $period]
    set model [latencies $model_edges $steps $period]
    puts [format "%-6s %9s %16s %12s" step contrast "transistors ms" "model ms"]
    foreach step $steps a $transistors b $model {
        puts [format "%-6.1f %+9.3f %16.3f %12.3f" [expr {[lindex $step 0] * 1e3}] [lindex $step 1] [expr {$a * 1e3}] [expr {$b * 1e3}]]
    }
    puts "latency_transistors_ms = [format %.4f [expr {[mean $transistors] * 1e3}]]"
    puts "latency_model_ms = [format %.4f [expr {[mean $model] * 1e3}]]"
    puts "latency_error_pct = [format %.3f [error_pct $model $transistors]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {modelbench::main $root} message]} {
        modelbench::fail $message
    }
}
