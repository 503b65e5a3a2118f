# Controller bench log tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root scripts aer_bench.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aer_bench_test_[pid]]
file mkdir $scratch

proc run_script {args} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set status 1
        lassign [dict get $options -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} {
            set status $code
        }
    }
    return [list $status $output]
}

proc fails_with {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "error without '$pattern': $message"
    }
    return failed
}

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

puts "reading bench logs"

test log-pass {a clean run gives no failures and its handshakes} -body {
    aer_bench::read_log [file join $cases aer_bench_pass.log]
} -result {failures 0 handshakes 475}

test log-fault {a run with mismatches gives their count} -body {
    aer_bench::read_log [file join $cases aer_bench_fault.log]
} -result {failures 408 handshakes 392}

test log-garbled {a figure that is not a whole number fails} -body {
    fails_with *aer_bench_garbled.log*handshakes* {aer_bench::read_log [file join $cases aer_bench_garbled.log]}
} -result failed

test log-truncated {a log that stops before the figures fails} -body {
    fails_with *no\ failures* {aer_bench::read_log [file join $cases aer_bench_truncated.log]}
} -result failed

test log-fatal {a log of a run that stopped on an error fails} -body {
    fails_with *reports\ an\ error* {aer_bench::read_log [file join $cases aer_bench_fatal.log]}
} -result failed

test log-missing {a missing log fails} -body {
    fails_with *cannot\ read* {aer_bench::read_log [file join $scratch none.log]}
} -result failed

test log-twice {a figure printed twice fails} -body {
    fails_with *printed\ twice* {aer_bench::figures "failures = 0\nhandshakes = 475\nfailures = 3\n"}
} -result failed

test log-negative {a negative count fails} -body {
    fails_with *failures* {aer_bench::figures "failures = -1\nhandshakes = 475\n"}
} -result failed

test log-empty {an empty log fails} -body {
    fails_with *no\ failures* {aer_bench::read_log [write_file empty.log ""]}
} -result failed

puts "running the script on finished logs"

test script-pass {the script prints both figures from a log} -body {
    run_script --log [file join $cases aer_bench_pass.log]
} -result [list 0 "failures = 0\nhandshakes = 475"]

test script-garbled {the script exits non-zero on a garbled log} -body {
    lassign [run_script --log [file join $cases aer_bench_garbled.log]] status output
    list $status [string match *handshakes* $output]
} -result {1 1}

test script-missing {the script exits non-zero on a missing log} -body {
    lassign [run_script --log [file join $scratch none.log]] status output
    list $status [string match *cannot\ read* $output]
} -result {1 1}

# Builds that must fail
puts "checking a failed compile and a failed run"

test compile-fails {a bench that does not compile fails} -body {
    set tree [file join $scratch broken]
    foreach source $aer_bench::sources {
        file mkdir [file dirname [file join $tree $source]]
        file copy [file join $root $source] [file join $tree $source]
    }
    set channel [open [file join $tree benches aer_bench.sv] a]
    puts $channel "module broken (;"
    close $channel
    set saved $aer_bench::root
    set aer_bench::root $tree
    set result [fails_with *iverilog\ failed* {aer_bench::compile $scratch}]
    set aer_bench::root $saved
    set result
} -result failed

test run-fails {a run whose model cannot read its parameters fails} -body {
    set tree [file join $scratch noparams]
    foreach source $aer_bench::sources {
        file mkdir [file dirname [file join $tree $source]]
        file copy [file join $root $source] [file join $tree $source]
    }
    set saved $aer_bench::root
    set aer_bench::root $tree
    set result [fails_with *vvp\ failed* {
        aer_bench::simulate [aer_bench::compile $scratch] $scratch
    }]
    set aer_bench::root $saved
    set result
} -result failed

# Report and clean up
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
