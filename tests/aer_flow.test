# Controller flow report tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts aer_flow.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aer_flow_test_[pid]]
file mkdir $scratch

proc case {name} {
    global cases
    file join $cases $name
}

# Fail with a message that names the file
proc fails_on {script pattern} {
    set status [catch {uplevel 1 $script} message]
    list $status [string match $pattern $message]
}

# Lay out a finished flow from the case files
proc fake_flow {name log report slow fast} {
    global scratch
    set out [file join $scratch $name]
    set work [file join $out orfs]
    set dirs [aerflow::flow_dirs $work]
    file mkdir [dict get $dirs logs] [dict get $dirs reports]
    file copy [case $log] [file join [dict get $dirs logs] 5_2_route.log]
    file copy [case $report] [file join [dict get $dirs reports] 5_route_drc.rpt]
    file copy [case $slow] [file join $out timing_slow.rpt]
    file copy [case $fast] [file join $out timing_fast.rpt]
    list $work $out
}

puts "reading detailed routing reports"

test route-clean {a clean route reads 0 after an iteration with 6} -body {
    aerflow::route_violations [case aer_route_clean.log] [case aer_route_clean.rpt]
} -result 0

test route-dirty {the last count of 6 is taken, not the first of 4} -body {
    aerflow::route_violations [case aer_route_dirty.log] [case aer_route_dirty.rpt]
} -result 6

test route-disagree {a count that the report does not list fails} -body {
    fails_on {aerflow::route_violations [case aer_route_dirty.log] [case aer_route_clean.rpt]} {*gives 6 violations*lists 0}
} -result {1 1}

test route-missing-log {a missing log fails} -body {
    fails_on {aerflow::route_violations [case aer_route_none.log] [case aer_route_clean.rpt]} {cannot read *aer_route_none.log}
} -result {1 1}

test route-missing-report {a missing report fails} -body {
    fails_on {aerflow::route_violations [case aer_route_clean.log] [case aer_route_none.rpt]} {cannot read *aer_route_none.rpt}
} -result {1 1}

test route-garbled-count {a count that is not a number fails} -body {
    fails_on {aerflow::route_violations [case aer_route_garbled.log] [case aer_route_dirty.rpt]} {*aer_route_garbled.log:16: cannot read*}
} -result {1 1}

test route-unfinished {a log that stops inside an iteration fails} -body {
    fails_on {aerflow::route_violations [case aer_route_unfinished.log] [case aer_route_dirty.rpt]} {*did not complete*}
} -result {1 1}

test route-garbled-report {a stray line in the report fails} -body {
    fails_on {aerflow::route_violations [case aer_route_dirty.log] [case aer_route_garbled.rpt]} {*aer_route_garbled.rpt:10: cannot read*}
} -result {1 1}

puts "reading timing reports"

test timing-slow {setup comes from the max line and hold from the min line} -body {
    aerflow::worst_slacks [case aer_timing_slow.rpt] slow
} -result {setup 4.3013 hold 0.6465}

test timing-negative {negative slacks keep their sign} -body {
    aerflow::worst_slacks [case aer_timing_negative.rpt] slow
} -result {setup -1.2621 hold -0.3035}

test timing-corner {a report of the other corner fails} -body {
    fails_on {aerflow::worst_slacks [case aer_timing_slow.rpt] fast} {*holds corner slow, not fast}
} -result {1 1}

test timing-missing {a missing report fails} -body {
    fails_on {aerflow::worst_slacks [case aer_timing_none.rpt] slow} {cannot read *aer_timing_none.rpt}
} -result {1 1}

test timing-truncated {a report without its min line fails} -body {
    fails_on {aerflow::worst_slacks [case aer_timing_truncated.rpt] slow} {*expected one 'worst slack min' line, found 0}
} -result {1 1}

test timing-garbled {a slack that is not a number fails} -body {
    fails_on {aerflow::worst_slacks [case aer_timing_garbled.rpt] slow} {*'4.3O13' is not a number}
} -result {1 1}

test timing-unconstrained {INF slack fails} -body {
    fails_on {aerflow::worst_slacks [case aer_timing_unconstrained.rpt] slow} {*no path is constrained}
} -result {1 1}

puts "reading the clock tree"

test cts-gated {the tree on the gate's output reaches every flip-flop} -body {
    aerflow::gated_clock_sinks [case aer_cts_gated.log] [case aer_final_flops.v] gated_clk
} -result 14

test cts-ungated {a tree built on clk fails} -body {
    fails_on {aerflow::gated_clock_sinks [case aer_cts_ungated.log] [case aer_final_flops.v] gated_clk} {*built on clk, not on gated_clk}
} -result {1 1}

test cts-count {a tree that misses flip-flops fails} -body {
    fails_on {aerflow::gated_clock_sinks [case aer_cts_gated.log] [case aer_netlist.v] gated_clk} {*has 14 sinks, but *aer_netlist.v holds 2 flip-flops}
} -result {1 1}

test cts-garbled {a sink count that is not a number fails} -body {
    fails_on {aerflow::gated_clock_sinks [case aer_cts_garbled.log] [case aer_final_flops.v] gated_clk} {*aer_cts_garbled.log:10: cannot read*}
} -result {1 1}

test cts-missing {a missing log fails} -body {
    fails_on {aerflow::gated_clock_sinks [case aer_cts_none.log] [case aer_final_flops.v] gated_clk} {cannot read *aer_cts_none.log}
} -result {1 1}

test cts-none {a log without a tree fails} -body {
    fails_on {aerflow::gated_clock_sinks [case aer_route_clean.log] [case aer_final_flops.v] gated_clk} {*expected one clock tree, found 0}
} -result {1 1}

puts "collecting the figures of a finished flow"

test figures-all {all five figures come from their own files} -body {
    lassign [fake_flow good aer_route_clean.log aer_route_clean.rpt aer_timing_slow.rpt aer_timing_fast.rpt] work out
    aerflow::figures $work $out
} -result {route_violations 0 setup_slack_slow_ns 4.3013 hold_slack_slow_ns 0.6465 setup_slack_fast_ns 4.8201 hold_slack_fast_ns 0.1584}

test figures-swapped {corner reports under each other's names fail} -body {
    lassign [fake_flow swapped aer_route_clean.log aer_route_clean.rpt aer_timing_fast.rpt aer_timing_slow.rpt] work out
    fails_on {aerflow::figures $work $out} {*holds corner fast, not slow}
} -result {1 1}

test figures-no-timing {a flow without its fast report fails} -body {
    lassign [fake_flow partial aer_route_clean.log aer_route_clean.rpt aer_timing_slow.rpt aer_timing_fast.rpt] work out
    file delete [file join $out timing_fast.rpt]
    fails_on {aerflow::figures $work $out} {cannot read *timing_fast.rpt}
} -result {1 1}

# Report and clean up
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
