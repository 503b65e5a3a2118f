#!/usr/bin/env tclsh
# Controller flow figures

source [file join [file dirname [info script]] deck.tcl]

namespace eval aerflow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable design aer_handshake
    variable platform sky130hd
    variable stages {synth floorplan place cts route finish}

    # Corners as name and Liberty, the same pair that the flow repairs
    variable corners {
        slow sky130_fd_sc_hd__ss_n40C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

# Count the violations left after detailed routing
# The log's last DRT-0199 count must stand after the router's last
# iteration and agree with the entries of its DRC report, which is empty
# when the layout is clean.
proc aerflow::route_violations {log report} {
    set text [deck::slurp $log]
    set lines [split $text \n]

    set last -1
    set count {}
    set complete -1
    set index 0
    foreach line $lines {
        if {[string match {\[ERROR*} $line]} {
            error "$log:[expr {$index + 1}]: $line"
        }
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $line -> count]} {
                error "$log:[expr {$index + 1}]: cannot read '$line'"
            }
            set last $index
        }
        if {[string match {\[INFO DRT-0198\]*} $line]} {
            set complete $index
        }
        incr index
    }
    if {$last < 0} {
        error "$log: no violation count from the detailed router"
    }
    if {$complete < $last} {
        error "$log: the detailed router did not complete after its last count"
    }

    set listed 0
    set number 0
    foreach line [split [deck::slurp $report] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr listed
        } elseif {$listed == 0 || ![regexp {^\s+\S} $line]} {
            error "$report:$number: cannot read '$line'"
        }
    }
    if {$listed != $count} {
        error "$log gives $count violations but $report lists $listed"
    }
    return $count
}

# Read the worst setup and hold slack of one corner's report
proc aerflow::worst_slacks {path corner} {
    set text [deck::slurp $path]
    if {![regexp -line {^corner (\S+)$} $text -> found]} {
        error "$path: no corner line"
    }
    if {$found ne $corner} {
        error "$path: holds corner $found, not $corner"
    }

    set result {}
    foreach {kind key} {max setup min hold} {
        set values [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "$path: expected one 'worst slack $kind' line, found [expr {[llength $values] / 2}]"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || [catch {expr {abs($value)}} size]} {
            error "$path: worst $kind slack '$value' is not a number"
        }
        # Reject INF, which the timer gives when no path is constrained
        if {$size >= 1e6} {
            error "$path: worst $kind slack $value, so no path is constrained"
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

# Count the sinks of the clock tree built on the gated clock
# TritonCTS must build one tree, on the clock gate's output, with a sink for
# every flip-flop of the final netlist. A tree on clk itself would leave the
# gate out of the clock network.
proc aerflow::gated_clock_sinks {log netlist net} {
    set trees {}
    set number 0
    foreach line [split [deck::slurp $log] \n] {
        incr number
        if {![string match {*CTS-0010*} $line]} {
            continue
        }
        if {![regexp {^\[INFO CTS-0010\]\s+Clock net "([^"]+)" has (\d+) sinks\.\s*$} $line -> name sinks]} {
            error "$log:$number: cannot read '$line'"
        }
        lappend trees $name $sinks
    }
    if {[llength $trees] != 2} {
        error "$log: expected one clock tree, found [expr {[llength $trees] / 2}]"
    }
    lassign $trees name sinks
    if {$name ne $net} {
        error "$log: the clock tree is built on $name, not on $net"
    }
    set flops [regexp -all -line {^\s*sky130_fd_sc_hd__df\w+\s} [deck::slurp $netlist]]
    if {$flops == 0} {
        error "$netlist: no flip-flop"
    }
    if {$sinks != $flops} {
        error "$log: the tree on $net has $sinks sinks, but $netlist holds $flops flip-flops"
    }
    return $sinks
}

# Locate the flow's folders
proc aerflow::flow_dirs {work} {
    variable design
    variable platform
    set result {}
    foreach kind {logs reports results} {
        dict set result $kind [file join $work $kind $platform $design base]
    }
    return $result
}

# Collect every figure from a finished flow and its timing reports
proc aerflow::figures {work timing} {
    variable corners
    set dirs [flow_dirs $work]

    set log [file join [dict get $dirs logs] 5_2_route.log]
    set report [file join [dict get $dirs reports] 5_route_drc.rpt]
    set result [dict create route_violations [route_violations $log $report]]

    foreach {corner lib} $corners {
        set slacks [worst_slacks [file join $timing timing_$corner.rpt] $corner]
        dict set result setup_slack_${corner}_ns [dict get $slacks setup]
        dict set result hold_slack_${corner}_ns [dict get $slacks hold]
    }
    return $result
}

# Fail with the end of a log
proc aerflow::fail {message {log {}}} {
    puts stderr "aer_flow: $message"
    if {$log ne "" && [file isfile $log]} {
        set lines [split [string trimright [deck::slurp $log]] \n]
        puts stderr [join [lrange $lines end-30 end] \n]
        puts stderr "aer_flow: full log in $log"
    }
    exit 1
}

# Run one stage of the flow
# The stock Makefile races on 2_1_floorplan.sdc when make runs jobs in
# parallel, so the stages run with one job and a parent make's job server
# is kept out.
proc aerflow::run_stage {stage config work log} {
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set command [list make -C $::env(FLOW_HOME) -j 1 \
        DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=1 $stage]
    set channel [open $log a]
    puts $channel "aer_flow: [join $command]"
    close $channel
    return [catch {exec {*}$command >>& $log}]
}

# Write and run one corner's timing session
proc aerflow::run_timing {corner lib odb spef sdc folder} {
    set report [file join $folder timing_$corner.rpt]
    set script [file join $folder timing_$corner.tcl]
    set log [file join $folder timing_$corner.log]
    file delete $report

    set lines [list \
        [list read_liberty $lib] \
        [list read_db $odb] \
        [list read_sdc $sdc] \
        [list read_spef $spef] \
        {set_propagated_clock [all_clocks]} \
        [list set report $report] \
        {set channel [open $report w]} \
        "puts \$channel [list "corner $corner"]" \
        "puts \$channel [list "liberty $lib"]" \
        {close $channel} \
        {report_worst_slack -max -digits 4 >> $report} \
        {report_worst_slack -min -digits 4 >> $report} \
        {report_checks -path_delay max -digits 3 >> $report} \
        {report_checks -path_delay min -digits 3 >> $report}]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    if {[catch {exec openroad -no_init -threads 1 -exit $script >& $log}]} {
        fail "timing at the $corner corner failed" $log
    }
    return $report
}

proc aerflow::main {} {
    variable root
    variable stages
    variable corners
    variable design

    # Check the tools and the kit
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            fail "$name does not name a folder"
        }
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set config [file join $root flow $design config.mk]
    set sdc [file join $root flow $design constraint.sdc]
    set libs [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    foreach path [list $config $sdc [file join $root rtl $design.sv]] {
        if {![file isfile $path]} {
            fail "$path: no such file"
        }
    }

    # Start the flow from an empty folder
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set out [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set out [file join $root build aer_flow]
    }
    set work [file join $out orfs]
    file delete -force $work
    file mkdir $work
    set log [file join $out flow.log]
    close [open $log w]

    # Run the flow through the final report
    set start [clock milliseconds]
    foreach stage $stages {
        puts "aer_flow: $stage"
        flush stdout
        if {[run_stage $stage $config $work $log]} {
            fail "the flow stopped in $stage" $log
        }
    }
    puts [format "aer_flow: flow finished in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Check that the tree starts at the clock gate
    set dirs [flow_dirs $work]
    set cts_log [file join [dict get $dirs logs] 4_1_cts.log]
    set netlist [file join [dict get $dirs results] 6_final.v]
    if {[catch {gated_clock_sinks $cts_log $netlist gated_clk} sinks]} {
        fail $sinks
    }
    puts "aer_flow: the clock tree on gated_clk reaches all $sinks flip-flops"

    # Time each corner alone
    set results [dict get [flow_dirs $work] results]
    set odb [file join $results 6_final.odb]
    set spef [file join $results 6_final.spef]
    foreach path [list $odb $spef] {
        if {![file isfile $path]} {
            fail "$path: the flow left no such file" $log
        }
    }
    foreach {corner lib} $corners {
        puts "aer_flow: timing at the $corner corner"
        flush stdout
        set path [file join $libs $lib]
        if {![file isfile $path]} {
            fail "$path: no such file"
        }
        run_timing $corner $path $odb $spef $sdc $out
    }

    # Print the figures
    if {[catch {figures $work $out} result]} {
        fail $result
    }
    puts "route_violations = [dict get $result route_violations]"
    foreach {corner lib} $corners {
        foreach kind {setup hold} {
            set name ${kind}_slack_${corner}_ns
            puts [format "%s = %.4f" $name [dict get $result $name]]
        }
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [aerflow::main]
}
