# Power bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts power.tcl]

proc case {name} {
    global cases
    file join $cases $name
}

proc fails_on {script pattern} {
    set status [catch {uplevel 1 $script} message]
    list $status [string match $pattern $message]
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Round a list of numbers, or of pairs, to six digits
proc rounded {values} {
    lmap value $values {
        if {[llength $value] > 1} {
            rounded $value
        } else {
            format %.6g $value
        }
    }
}

# Scale the currents of a table
proc scaled {rows factor} {
    lmap row $rows {lreplace $row 2 3 [expr {[lindex $row 2] * $factor}] [expr {[lindex $row 3] * $factor}]}
}

# The synthetic run holds 0.1 uA of leakage, a 2 uA supply pulse of 18 fC in
# each window and a 1 uA pin pulse of 1 fC at each rise, at 1.8 V. Out of
# each window's 20 ns the leakage takes 2 fC, so a clock takes 40 fC of
# supply and 2 fC of pin, 75.6 fJ, of which 7.2 fJ is leakage.
set windows {{10e-9 30e-9} {60e-9 80e-9}}

puts "reading waveform tables"

test table-known {a table gives its rows} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    list [llength $rows] [lindex $rows 3]
} -result {28 {1.3e-8 1.8 -1e-7 1e-6 1.8 1.8}}

test table-garbled {a value that is not a number fails with its line} -body {
    fails_on {power::read_table [case power_garbled.dat] 5} {*power_garbled.dat:6*not a finite number*}
} -result {1 1}

test table-short {a row with a missing column fails} -body {
    fails_on {power::read_table [case power_short_row.dat] 5} {*power_short_row.dat:8: expected 6 numbers, found 4}
} -result {1 1}

test table-missing {a missing table fails} -body {
    fails_on {power::read_table [case power_none.dat] 5} {cannot read *power_none.dat}
} -result {1 1}

test table-time {a time that does not increase fails} -body {
    set path [file join [temporaryDirectory] power_backwards.dat]
    set channel [open $path w]
    puts $channel "1e-9 1 2\n1e-9 1 2"
    close $channel
    fails_on {power::read_table $path 2} {*time does not increase}
} -cleanup {
    file delete $path
} -result {1 1}

puts "checking clock crossings, windows and step marks"

test crossings-known {start-up and measured crossings} -body {
    rounded [power::crossings 10e6 2 100e3 1]
} -result {0 5e-08 1e-07 1.5e-07 2.775e-06 7.775e-06}

test crossings-stopped {a stopped clock adds no crossing} -body {
    rounded [power::crossings 10e6 1 0 20]
} -result {0 5e-08}

test windows-merge {overlapping windows merge and early ones drop} -body {
    rounded [power::windows {0 20e-9 100e-9 200e-9} 10e-9 15e-9 50e-9]
} -result {{9e-08 1.15e-07} {1.9e-07 2.15e-07}}

test windows-clip {a window does not start before zero} -body {
    rounded [power::windows {5e-9 30e-9} 10e-9 15e-9]
} -result {{0 4.5e-08}}

test marks-spacing {marks come every step and alternate} -body {
    rounded [power::marks {{0 2e-9} {10e-9 11e-9}} 1e-9]
} -result {0 0 1e-09 1 2e-09 0 1e-08 1 1.1e-08 0}

puts "integrating the supply"

test integrate-known {supply charge times voltage over both windows} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    near [power::integrate $rows 2 $windows 1] -72e-15
} -result 1

test integrate-partial {a window that cuts a segment takes its share} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    near [power::integrate $rows 2 {{15.5e-9 20e-9}}] -9.2e-15
} -result 1

test integrate-positive {only the charge into the pin counts} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    near [power::integrate $rows 3 $windows 1 1] 3.6e-15
} -result 1

test integrate-outside {a window past the waveform fails} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    fails_on {power::integrate $rows 2 {{80e-9 100e-9}}} {window * lies outside the waveform*}
} -result {1 1}

test integrate-overlap {overlapping windows fail} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    fails_on {power::integrate $rows 2 {{10e-9 30e-9} {20e-9 40e-9}}} {*overlaps another}
} -result {1 1}

puts "measuring energy, leakage and edges"

test energy-known {energy per clock with the leakage taken off} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    near [power::energy_per_clock $rows $windows 2 0.18e-6] 34.2e-15
} -result 1

test energy-double {twice the current gives twice the energy above the leakage} -body {
    set rows [scaled [power::read_table [case power_energy.dat] 5] 2]
    near [power::energy_per_clock $rows $windows 2 0.36e-6] 68.4e-15
} -result 1

test energy-sign {a supply that takes power back fails} -body {
    set rows [scaled [power::read_table [case power_energy.dat] 5] -1]
    fails_on {power::energy_per_clock $rows $windows 2 0} {energy per clock is * not positive}
} -result {1 1}

test energy-clocks {no clock period fails} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    fails_on {power::energy_per_clock $rows $windows 0 0} {no clock period*}
} -result {1 1}

test leakage-known {mean power between the pulses} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    near [power::mean_power $rows 30e-9 60e-9] 0.18e-6
} -result 1

test edges-rise {rising edges of the gated clock} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    power::edges $rows 5 0.9 rise
} -result {1.3e-8 6.3e-8}

test edges-fall {falling edges come later than the rising ones} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    power::edges $rows 5 0.9 fall
} -result {2e-8 7e-8}

test edges-inside {edges are counted inside windows only} -body {
    power::inside {1.3e-8 6.3e-8} {{10e-9 30e-9}}
} -result 1

test state-idle {reset falls on the edge that is due} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    set saved [list $power::fast_clock $power::idle_edge]
    set power::fast_clock 1e9
    set power::idle_edge 24
    set result [catch {power::check_state run $rows 50e-9 {{50e-9 60e-9}} 1 idle} message]
    lassign $saved power::fast_clock power::idle_edge
    list $result $message
} -result {0 {}}

test state-late {reset that falls off its edge fails} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    set saved [list $power::fast_clock $power::idle_edge]
    set power::fast_clock 1e9
    set power::idle_edge 21
    set result [fails_on {power::check_state run $rows 50e-9 {} 1 idle} {run: reset must fall once*}]
    lassign $saved power::fast_clock power::idle_edge
    set result
} -result {1 1}

test state-gate {an edge passed in idle fails} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    set saved [list $power::fast_clock $power::idle_edge]
    set power::fast_clock 1e9
    set power::idle_edge 24
    set result [fails_on {power::check_state run $rows 50e-9 {{60e-9 80e-9}} 1 idle} {run: the gate passed 1 edges in idle}]
    lassign $saved power::fast_clock power::idle_edge
    set result
} -result {1 1}

test state-refractory {reset that falls in the refractory state fails} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    fails_on {power::check_state run $rows 50e-9 {{60e-9 80e-9}} 1 refractory} {run: reset must stay high*}
} -result {1 1}

test supply-known {a supply at the corner's voltage passes} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    set power::supply 1.8
    power::check_supply run $rows 50e-9
} -result {}

test supply-other {a supply off the corner's voltage fails} -body {
    set rows [power::read_table [case power_energy.dat] 5]
    set power::supply 1.62
    fails_on {power::check_supply run $rows 50e-9} {run: the controller's supply is 1.8 V, not the corner's 1.62 V}
} -cleanup {
    set power::supply {}
} -result {1 1}

puts "comparing steps and reading the channel log"

test change-known {change between the steps in percent, both ways} -body {
    list [power::change_pct 105.0 100.0] [power::change_pct 95.0 100.0] [power::change_pct 100.0 105.0]
} -result {5.0 5.0 4.761904761904762}

test change-zero {a finer step with no energy fails} -body {
    fails_on {power::change_pct 1.0 0.0} {*no positive energy}
} -result {1 1}

test figure-known {the channel power from its log} -body {
    power::read_figure [deck::slurp [case power_channel.log]] quiescent_nw
} -result 35.8534

test figure-garbled {a figure that is not a number fails} -body {
    fails_on {power::read_figure [deck::slurp [case power_channel_garbled.log]] quiescent_nw} {*'35.85.34' is not a finite number}
} -result {1 1}

test figure-missing {a log without the figure fails} -body {
    fails_on {power::read_figure "No. of Data Rows : 10178\n" quiescent_nw} {no quiescent_nw figure}
} -result {1 1}

test figure-twice {a figure printed twice fails} -body {
    fails_on {power::read_figure "quiescent_nw = 1\nquiescent_nw = 2\n" quiescent_nw} {*printed twice}
} -result {1 1}

test log-error {a log that reports an error fails} -body {
    fails_on {power::check_log [case power_channel_error.log]} {*Error: no such vector*}
} -result {1 1}

test log-missing {a missing log fails} -body {
    fails_on {power::check_log [case power_none.log]} {cannot read*}
} -result {1 1}

# Report
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
