# Cross-capacitance bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts cross_capacitance.tcl]
set case [file join $here cases cross_capacitance.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cross_capacitance_test_[pid]]
file mkdir $scratch

# Run the script as the sign-off tool does
proc run_script {netlist args} {
    global root
    set ::env(SIGNOFF_NETLIST) $netlist
    set status [catch {exec tclsh [file join $root scripts cross_capacitance.tcl] {*}$args 2>@1} output]
    unset ::env(SIGNOFF_NETLIST)
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return {}
}

# Known answers
test sum-other-domain {only nets outside the own list count, in either order} -body {
    lassign [run_script $case pair out out_ff vss,ncas,mid] status output
    list $status [figure $output out_ff]
} -result {0 0.6000}

test own-list-matters {a net taken off the own list is counted} -body {
    lassign [run_script $case pair out out_ff vss,ncas] status output
    list $status [figure $output out_ff]
} -result {0 3.1000}

test other-cell-ignored {a net of the same name in another cell is not counted} -body {
    lassign [run_script $case other out out_ff vss] status output
    list $status [figure $output out_ff]
} -result {0 7.0000}

test doubled-value {doubling one capacitor moves the figure by its value} -body {
    set text [string map {"Cw1 out vdd 0.2f" "Cw1 out vdd 0.4f"} [crosscap::logical_lines [deck_text]]]
    lassign [crosscap::measure [join $text \n] pair out {vss ncas mid}] total
    format %.4f [expr {$total * 1e15}]
} -setup {
    proc deck_text {} {
        global case
        set channel [open $case r]
        set text [read $channel]
        close $channel
        return $text
    }
} -result 0.8000

test mim-counts {a MIM between the net and the other domain counts by area and perimeter} -body {
    set netlist ".subckt c out vdd vss\nX1 out vdd sky130_fd_pr__cap_mim_m3_1 l=2 w=3\n.ends c\n"
    lassign [crosscap::measure $netlist c out {vss}] total parts
    format %.3f [expr {$total * 1e15}]
} -result 13.900

test suffixes {scale suffixes and plain exponents read alike} -body {
    list [crosscap::number 2f] [crosscap::number 2e-15] [crosscap::number 1.5P]
} -result {2e-15 2e-15 1.5e-12}

# Bad input
test missing-file {a missing netlist fails} -body {
    lassign [run_script [file join $scratch none.spice] pair out out_ff vss] status output
    list $status [string match *cannot\ read* $output]
} -result {1 1}

test missing-cell {a cell that is not there fails} -body {
    lassign [run_script $case nocell out out_ff vss] status output
    list $status [string match {*cell nocell is not*} $output]
} -result {1 1}

test missing-net {a net that is not in the cell fails} -body {
    lassign [run_script $case pair iopx out_ff vss] status output
    list $status [string match {*net iopx is not*} $output]
} -result {1 1}

test garbled-value {a capacitor with a value that is no number fails} -body {
    set path [file join $scratch garbled.spice]
    set channel [open $path w]
    puts $channel ".subckt pair out vdd\nCw1 out vdd 0.2zz\n.ends pair"
    close $channel
    lassign [run_script $path pair out out_ff vss] status output
    list $status [string match {*is not a number*} $output]
} -result {1 1}

test wrong-arguments {a call without the own list fails} -body {
    lassign [run_script $case pair out out_ff] status output
    list $status [string match *usage* $output]
} -result {1 1}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
