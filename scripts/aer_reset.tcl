#!/usr/bin/env tclsh
# Controller reset test

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] cell_models.tcl]

namespace eval aerreset {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Read the figures of one simulation log
# The bench prints checked_bits and unknown_outputs once each as its last
# lines, so a log without both did not run to its end.
proc aerreset::read_log {path} {
    set text [deck::slurp $path]
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*(error|fatal)|vvp error|segmentation fault} $line]} {
            error "$path:$number: $line"
        }
        if {![regexp {^(checked_bits|unknown_outputs)\M} $line -> name]} {
            continue
        }
        if {![regexp {^\w+ = (\d+)$} $line -> value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[dict exists $result $name]} {
            error "$path:$number: $name is printed twice"
        }
        dict set result $name [scan $value %d]
    }

    foreach name {checked_bits unknown_outputs} {
        if {![dict exists $result $name]} {
            error "$path: no $name line, so the bench did not finish"
        }
    }
    if {[dict get $result checked_bits] == 0} {
        error "$path: the bench checked no output bit"
    }
    if {[dict get $result unknown_outputs] > [dict get $result checked_bits]} {
        error "$path: more unknown bits than checked bits"
    }
    return $result
}

# Fail with the end of a log
proc aerreset::fail {message {log {}}} {
    puts stderr "aer_reset: $message"
    if {$log ne "" && [file isfile $log]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-20 end] \n]
    }
    exit 1
}

proc aerreset::main {arguments} {
    variable root

    if {[llength $arguments] > 1} {
        puts stderr "usage: aer_reset.tcl ?controller.sv?"
        return 2
    }
    set bench [file join $root benches aer_reset_tb.sv]
    set rtl [file join $root rtl aer_handshake.sv]
    if {[llength $arguments] == 1} {
        set rtl [file normalize [lindex $arguments 0]]
    }
    foreach path [list $bench $rtl] {
        if {![file isfile $path]} {
            fail "$path: no such file"
        }
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set out [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set out [file join $root build aer_reset]
    }
    file mkdir $out
    set image [file join $out aer_reset_tb.vvp]
    set compile_log [file join $out compile.log]
    set log [file join $out aer_reset.log]
    file delete $image $log

    # Compile the bench and the controller
    # Icarus reports unsupported constructs with 'sorry:' and can still
    # write an image, so those lines fail the build as well.
    puts "aer_reset: compiling [file tail $rtl] with the kit's clock gate"
    flush stdout
    if {[catch {cellmodels::icarus_arguments} cells]} {
        fail $cells
    }
    set status [catch {exec iverilog -g2012 -Wall -o $image -s aer_reset_tb $bench $rtl {*}$cells >& $compile_log}]
    set channel [open $compile_log r]
    set messages [read $channel]
    close $channel
    if {$status != 0 || ![file isfile $image] || [regexp -line {sorry:|error:} $messages]} {
        fail "iverilog failed" $compile_log
    }

    # Run it
    puts "aer_reset: running the reset test"
    flush stdout
    if {[catch {exec vvp -n $image >& $log}]} {
        fail "vvp failed" $log
    }
    set channel [open $log r]
    foreach line [split [string trimright [read $channel]] \n] {
        if {[string match {aer_reset_tb: *} $line]} {
            puts "aer_reset: [string range $line 14 end]"
        }
    }
    close $channel

    if {[catch {read_log $log} result]} {
        fail $result
    }
    puts "aer_reset: [dict get $result checked_bits] output bits checked"
    puts "unknown_outputs = [dict get $result unknown_outputs]"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [aerreset::main $::argv]
}
