# Controller co-simulation tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts deck.tcl]
set run [file join $root build smoke]

# Run the smoke deck once with the harness inlined
proc run_smoke {} {
    global root run
    file mkdir $run
    set library [file join $root build aer_cosim.so]
    if {![file exists $library]} {
        error "no $library: run make build first"
    }
    set channel [open [file join $run aer_smoke.sp] w]
    puts $channel [deck::inline [file join $root tests cases aer_smoke.sp] $root]
    close $channel
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set previous [pwd]
    cd $run
    set status [catch {exec ngspice -b aer_smoke.sp 2>@1} log]
    cd $previous
    return [list $status $log]
}

proc figure {log name} {
    if {[regexp -line "^$name = (\\S+)\$" $log -> value]} {
        return $value
    }
    return missing
}

puts "running the controller smoke deck at 100 kHz and 10 MHz"
lassign [run_smoke] status log

test smoke-runs {ngspice runs the deck and loads the controller} -body {
    list $status [figure $log cosim_loaded_100k] [figure $log cosim_loaded_10meg]
} -result {0 1 1}

test smoke-100k {one handshake for each spike at 100 kHz} -body {
    figure $log failures_100k
} -result 0

test smoke-10meg {a spike held past the refractory count is reported once at 10 MHz} -body {
    figure $log failures_10meg
} -result 0

test smoke-reset {rst_n holds req low and reset high} -body {
    figure $log failures_idle
} -result 0

test smoke-total {no failure in any run} -body {
    figure $log failures
} -result 0

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
