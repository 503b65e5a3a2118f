# Controller reset test tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. scripts aer_reset.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aer_reset_test_[pid]]
file mkdir $scratch

proc case {name} {
    global cases
    file join $cases $name
}

proc fails_on {script pattern} {
    set status [catch {uplevel 1 $script} message]
    list $status [string match $pattern $message]
}

# Run the script on one controller source in its own folder
proc run_script {name rtl} {
    global script scratch env
    set env(SIGNOFF_DIR) [file join $scratch $name]
    set status 0
    if {[catch {exec [info nameofexecutable] $script $rtl 2>@1} output options]} {
        set status 1
        lassign [dict get $options -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} {
            set status $code
        }
    }
    unset env(SIGNOFF_DIR)
    return [list $status $output]
}

# Write a copy of the controller with one edit
proc edited_rtl {name from to} {
    global here scratch
    set channel [open [file join $here .. rtl aer_handshake.sv] r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "edit '$from' does not match the controller"
    }
    set path [file join $scratch $name.sv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

puts "reading reset test logs"

test log-clean {a clean run reads 0 of 82} -body {
    aerreset::read_log [case aer_reset_clean.log]
} -result {checked_bits 82 unknown_outputs 0}

test log-fault {a run without the reset of req reads 41 of 82} -body {
    aerreset::read_log [case aer_reset_fault.log]
} -result {checked_bits 82 unknown_outputs 41}

test log-missing {a missing log fails} -body {
    fails_on {aerreset::read_log [case aer_reset_none.log]} {cannot read *aer_reset_none.log}
} -result {1 1}

test log-garbled {a count that is not a number fails} -body {
    fails_on {aerreset::read_log [case aer_reset_garbled.log]} {*cannot read 'unknown_outputs = 0x'}
} -result {1 1}

test log-truncated {a log that stops before the counts fails} -body {
    fails_on {aerreset::read_log [case aer_reset_truncated.log]} {*no checked_bits line*}
} -result {1 1}

puts "running the reset test on edited controllers"

test script-clean {the controller as committed leaves no unknown output} -body {
    lassign [run_script clean [file join $here .. rtl aer_handshake.sv]] status output
    list $status [figure $output unknown_outputs]
} -result {0 0}

test script-no-req-reset {req without its reset branch is counted} -body {
    set rtl [edited_rtl no_req "      req   <= 1'b0;\n      reset <= 1'b1;\n" "      reset <= 1'b1;\n"]
    lassign [run_script no_req $rtl] status output
    list $status [figure $output unknown_outputs]
} -result {0 41}

test script-compile-error {a controller that does not compile fails} -body {
    set rtl [edited_rtl broken "endmodule" "endmodul"]
    lassign [run_script broken $rtl] status output
    list [expr {$status != 0}] [figure $output unknown_outputs] [string match *iverilog* $output]
} -result {1 missing 1}

# Report and clean up
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
