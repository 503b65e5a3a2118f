# Model bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_bench.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_bench_test_[pid]]
file mkdir $scratch

# Write a wrdata-like table
proc table {name rows} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row "  "]
    }
    close $channel
    return $path
}

# Steps
test steps-repeat {the same seed draws the same steps} -body {
    expr {[modelbench::steps] eq [modelbench::steps]}
} -result 1

test steps-range {ten steps, alternating ON and OFF, 20% to 40%} -body {
    set steps [modelbench::steps]
    set ok [expr {[llength $steps] == 10}]
    set k 0
    foreach step $steps {
        set contrast [lindex $step 1]
        set sign [expr {$k % 2 == 0 ? 1 : -1}]
        if {$contrast * $sign < 0.2 || $contrast * $sign > 0.4} {
            set ok 0
        }
        incr k
    }
    set ok
} -result 1

test points-levels {an ON step of 25% then an OFF step of 20% from 1 nA} -body {
    set points [modelbench::points {{3e-3 0.25} {7e-3 -0.2}}]
    list [llength $points] [format %.4g [lindex $points 5]] [format %.4g [lindex $points 9]] [format %.4g [lindex $points end-1]]
} -result {12 1.25e-09 1e-09 0.043}

# Edges
test edges-known {two rising edges through 0.9 V, a falling one ignored} -body {
    set path [table edges.dat {{0 0} {1e-3 0} {1.1e-3 1.8} {2e-3 1.8} {2.1e-3 0} {3e-3 0} {3.1e-3 1.8}}]
    lmap edge [modelbench::rising_edges $path 0.9] {format %.4g $edge}
} -result {0.0011 0.0031}

test edges-garbled {a garbled line fails} -body {
    set path [table garbled.dat {{0 0} {1e-3 x}}]
    catch {modelbench::rising_edges $path 0.9} message
    string match "unexpected line*" $message
} -result 1

test edges-missing {a missing table fails} -body {
    catch {modelbench::rising_edges [file join $scratch none.dat] 0.9} message
    string match "cannot read*" $message
} -result 1

test edges-empty {an empty table fails} -body {
    set path [table empty.dat {}]
    catch {modelbench::rising_edges $path 0.9} message
    string match "no waveform*" $message
} -result 1

# Latencies
test latency-known {first edge after each step} -body {
    set values [modelbench::latencies {1e-3 3.5e-3 3.9e-3 7.2e-3} {{3e-3 0.3} {7e-3 -0.3}} 4e-3]
    lmap value $values {format %.3g $value}
} -result {0.0005 0.0002}

test latency-missing {a step with no request fails} -body {
    catch {modelbench::latencies {3.5e-3} {{3e-3 0.3} {7e-3 -0.3}} 4e-3} message
    string match "no request*" $message
} -result 1

test latency-late {a request after the next step belongs to the next step} -body {
    catch {modelbench::latencies {7.5e-3} {{3e-3 0.3} {7e-3 -0.3}} 4e-3} message
    string match "no request*at 3.0 ms" $message
} -result 1

# Error of the mean
test error-known {a model 10% slow reads 10%} -body {
    format %.3f [modelbench::error_pct {1.1e-3 0.55e-3} {1e-3 0.5e-3}]
} -result 10.000

test error-both-orders {a model 10% fast also reads 10%, not -10% or 11.1%} -body {
    format %.3f [modelbench::error_pct {0.9e-3 0.45e-3} {1e-3 0.5e-3}]
} -result 10.000

test error-factor-two {a model twice as slow reads 100%} -body {
    format %.1f [modelbench::error_pct {2e-3} {1e-3}]
} -result 100.0

# Report and clean up
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
