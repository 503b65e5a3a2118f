# Channel model tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root model model.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_sim_test_[pid]]
file mkdir $scratch
set run [file join $scratch run]
set nominal [file join $root model nominal.params]

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

proc count_between {times from to} {
    set count 0
    foreach time $times {
        if {$time >= $from && $time < $to} {
            incr count
        }
    }
    return $count
}

proc intervals {times} {
    set result {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

# Write a copy of the nominal file with one line changed
proc variant {name pattern replacement} {
    global nominal scratch
    set channel [open $nominal r]
    set text [read $channel]
    close $channel
    regsub -line $pattern $text $replacement text
    set path [file join $scratch $name.params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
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

puts "compiling the model and running the step cases at 100 kHz"

test step30-on {a 30% ON step gives requests after it and none in steady light before it} -body {
    set times [model::simulate $nominal [file join $cases model_step30.pwl] $run]
    list [count_between $times 0 20e-3] [expr {[count_between $times 20e-3 24e-3] >= 1}]
} -result {0 1}

test step30-off {a 30% OFF step gives requests too} -body {
    set times [model::simulate $nominal [file join $cases model_off30.pwl] $run]
    list [count_between $times 0 20e-3] [expr {[count_between $times 20e-3 24e-3] >= 1}]
} -result {0 1}

test steady-quiet {steady light alone gives no request} -body {
    model::simulate $nominal [file join $cases model_steady.pwl] $run
} -result {}

# Constant current into the neuron
# 100 pA against 60 pA reaches the threshold after tau ln(100 / 40) = 91.6 us,
# once the 0.33 ms hold since the request has passed. The request follows
# the spike after two to three clocks of the synchroniser.
puts "running the neuron on a constant current"

test rest-first {the first request follows the controller's release from rst_n} -body {
    set times [model::simulate [file join $cases model_rest.params] [file join $cases model_steady.pwl] $run]
    within [lindex $times 0] 2.25e-3 2.35e-3
} -result 1

test rest-interval-100k {requests repeat every 0.33 ms + 91.6 us + 2 to 3 clocks at 100 kHz} -body {
    set times [model::simulate [file join $cases model_rest.params] [file join $cases model_steady.pwl] $run]
    set bad {}
    foreach interval [intervals $times] {
        if {![within $interval 0.4416e-3 0.4516e-3]} {
            lappend bad $interval
        }
    }
    list [expr {[llength $times] >= 10}] $bad
} -result {1 {}}

test rest-interval-10meg {the clock argument reaches the controller} -body {
    set times [model::simulate [file join $cases model_rest.params] [file join $cases model_steady.pwl] $run 10e6]
    set bad {}
    foreach interval [intervals $times] {
        if {![within $interval 0.4216e-3 0.4236e-3]} {
            lappend bad $interval
        }
    }
    list [expr {[llength $times] >= 10}] $bad
} -result {1 {}}

# Highpass alone
# With every other stage fast, a frozen surround and hp_gain 1, a step of
# the light from I0 to I1 leaves |iopl| = I_T |I1 / h - 1| with
# h = I1 + (I0 - I1) exp(-t / tau_h). It stays above a threshold of I_T / 4
# up to tau_h ln(2.5) = 9.16 ms when the light doubles and tau_h ln 3 =
# 10.99 ms when it halves. The last request falls within one request
# interval (0.25 ms at 100 kHz) before that time.
puts "running the highpass on a doubling and a halving of the light"

test highpass-on {requests stop tau_h ln 2.5 after the light doubles} -body {
    set times [model::simulate [file join $cases model_highpass.params] [file join $cases model_on.pwl] $run]
    list [count_between $times 0 5e-3] [within [expr {[lindex $times end] - 5e-3}] 8.9e-3 9.2e-3]
} -result {0 1}

test highpass-off {requests stop tau_h ln 3 after the light halves} -body {
    set times [model::simulate [file join $cases model_highpass.params] [file join $cases model_off.pwl] $run]
    list [count_between $times 0 5e-3] [within [expr {[lindex $times end] - 5e-3}] 10.73e-3 11.02e-3]
} -result {0 1}

# Centre and surround alone
# With the highpass frozen and hp_gain 1, I_T follows the light, so doubling
# it steps I_T from 100 to 200 pA. With a frozen surround of weight 0.5,
# iopl = 100 pA (1.5 - exp(-t / tau_c)) crosses 75 pA after tau_c ln(4 / 3)
# = 1.151 ms, and the first request follows 2 to 3 clocks later. With a fast
# centre and weight 1, iopl = 100 pA exp(-t / tau_s) stays above 25 pA up to
# tau_s ln 4 = 2.773 ms.
puts "running the centre and the surround on a doubling of the light"

test centre {the first request comes tau_c ln(4 / 3) after the light doubles} -body {
    set times [model::simulate [file join $cases model_centre.params] [file join $cases model_on.pwl] $run]
    list [count_between $times 0 5e-3] [within [expr {[lindex $times 0] - 5e-3}] 1.16e-3 1.19e-3]
} -result {0 1}

test surround {requests stop tau_s ln 4 after the light doubles} -body {
    set times [model::simulate [file join $cases model_surround.params] [file join $cases model_on.pwl] $run]
    list [count_between $times 0 5e-3] [within [expr {[lindex $times end] - 5e-3}] 2.50e-3 2.81e-3]
} -result {0 1}

# Inputs that must fail
puts "checking that bad inputs fail"

test missing-params {a missing parameter file fails} -body {
    fails_with *no_such.params* {
        model::simulate [file join $scratch no_such.params] [file join $cases model_step30.pwl] $run
    }
} -result failed

test garbled-stimulus {a stimulus point that is not a number fails} -body {
    fails_with *model_garbled.pwl:4* {
        model::simulate $nominal [file join $cases model_garbled.pwl] $run
    }
} -result failed

test missing-stimulus {a missing stimulus file fails} -body {
    fails_with *no_such.pwl* {
        model::simulate $nominal [file join $scratch no_such.pwl] $run
    }
} -result failed

test backwards-stimulus {a stimulus whose time runs backwards fails} -body {
    set path [file join $scratch backwards.pwl]
    set channel [open $path w]
    puts $channel "0 1e-9\n2e-3 1e-9\n1e-3 1.3e-9"
    close $channel
    fails_with *backwards.pwl:3* {model::simulate $nominal $path $run}
} -result failed

test garbled-value {a parameter value with trailing text fails} -body {
    set path [variant garbled {^hp_tau .*$} {hp_tau 1.0e-3ms}]
    fails_with *hp_tau*not\ a\ number* {
        model::simulate $path [file join $cases model_step30.pwl] $run
    }
} -result failed

test unknown-name {an unknown parameter name fails} -body {
    set path [variant unknown {^hp_gain } {hp_again }]
    fails_with *unknown\ parameter\ hp_again* {
        model::simulate $path [file join $cases model_step30.pwl] $run
    }
} -result failed

test missing-name {a parameter left out fails} -body {
    set path [variant missing {^nrn_tau .*$} {}]
    fails_with *no\ value\ for\ nrn_tau* {
        model::simulate $path [file join $cases model_step30.pwl] $run
    }
} -result failed

test twice-name {a parameter given twice fails} -body {
    set path [variant twice {^(lp_gain .*)$} "\\1\nlp_gain 4"]
    fails_with *lp_gain\ given\ twice* {
        model::simulate $path [file join $cases model_step30.pwl] $run
    }
} -result failed

test negative-tau {a negative time constant fails} -body {
    set path [variant negative {^lp_tau_c .*$} {lp_tau_c -0.28e-3}]
    fails_with *time\ constant* {
        model::simulate $path [file join $cases model_step30.pwl] $run
    }
} -result failed

test failed-compile {a model that does not compile fails} -body {
    set saved $model::harness
    set model::harness "module broken (;\nendmodule\n"
    set status [catch {
        model::simulate $nominal [file join $cases model_step30.pwl] [file join $scratch broken]
    } message]
    set model::harness $saved
    list $status [string match *iverilog* $message]
} -result {1 1}

# Log reading
test log-unexpected {an unexpected line in the run's log fails} -body {
    fails_with *unexpected* {model::parse_log "request 2.1e-3\nrequest at 2.2e-3\nfinished 4e-3 2" 4e-3}
} -result failed

test log-unfinished {a log without its last line fails} -body {
    fails_with *did\ not\ finish* {model::parse_log "request 2.1e-3\n" 4e-3}
} -result failed

test log-count {a log whose count disagrees with its requests fails} -body {
    fails_with *counted* {model::parse_log "request 2.1e-3\nfinished 4e-3 2" 4e-3}
} -result failed

test log-known {a good log gives its request times} -body {
    model::parse_log "request 2.1e-3\nrequest 3.25e-3\nfinished 4e-3 2\n" 4e-3
} -result {0.0021 0.00325}

# Report and clean up
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
