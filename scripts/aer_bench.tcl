#!/usr/bin/env tclsh
# Controller bench

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] cell_models.tcl]

namespace eval aer_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {failures handshakes}
    variable sources {benches/aer_bench.sv model/ovaret_channel.sv rtl/aer_handshake.sv}
}

# Read the figures from the text of a bench log
proc aer_bench::figures {text} {
    variable names

    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(FATAL|ERROR|Error|error:)} $line]} {
            error "line $number reports an error: '[string trim $line]'"
        }
        foreach name $names {
            if {![string match "$name*" $line]} {
                continue
            }
            if {![regexp "^$name = (\\d+)\$" $line -> value]} {
                error "line $number: '$line' is not '$name = N'"
            }
            if {[dict exists $result $name]} {
                error "line $number: $name is printed twice"
            }
            dict set result $name [scan $value %d]
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "the log holds no $name figure"
        }
    }
    return $result
}

proc aer_bench::read_log {path} {
    set text [deck::slurp $path]
    if {[catch {figures $text} message]} {
        error "$path: $message"
    }
    return $message
}

# Compile the bench with the model and the controller
proc aer_bench::compile {rundir} {
    variable root
    variable sources

    set image [file join $rundir aer_bench.vvp]
    file delete $image
    set paths [lmap source $sources {file join $root $source}]
    set cells [cellmodels::icarus_arguments]
    if {[catch {exec iverilog -g2012 -o $image {*}$paths {*}$cells 2>@1} output]} {
        error "iverilog failed: $output"
    }
    if {![file exists $image]} {
        error "iverilog left no $image"
    }
    return $image
}

# Run the bench and copy its progress to stdout
# The two figure lines are left out here and printed once parsed, so that
# each figure appears exactly once in this script's output.
proc aer_bench::simulate {image rundir} {
    variable root
    variable names

    set log [file join $rundir aer_bench.log]
    file delete $log
    set params [file join $root model nominal.params]
    set output [open $log w]
    set pipe [open |[list vvp -n $image +params=$params 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {![regexp "^([join $names |]) = " $line]} {
            puts $line
            flush stdout
        }
    }
    close $output
    if {[catch {close $pipe} message]} {
        error "vvp failed: $message"
    }
    return $log
}

proc aer_bench::main {arguments} {
    variable root

    # Parse a finished log alone
    if {[lindex $arguments 0] eq "--log"} {
        if {[llength $arguments] != 2} {
            puts stderr "usage: aer_bench.tcl ?rundir? | --log FILE"
            return 2
        }
        if {[catch {read_log [lindex $arguments 1]} result]} {
            puts stderr "aer_bench: $result"
            return 1
        }
        dict for {name value} $result {
            puts "$name = $value"
        }
        return 0
    }

    if {[llength $arguments] > 1} {
        puts stderr "usage: aer_bench.tcl ?rundir? | --log FILE"
        return 2
    }
    if {[llength $arguments] == 1} {
        set rundir [file normalize [lindex $arguments 0]]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set rundir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set rundir [file join $root build aer_bench]
    }
    file mkdir $rundir

    if {[catch {
        puts "compiling the bench, the model, rtl/aer_handshake.sv and the kit's clock gate"
        set image [compile $rundir]
        puts "running the bench with model/nominal.params"
        flush stdout
        set log [simulate $image $rundir]
        read_log $log
    } result]} {
        puts stderr "aer_bench: $result"
        return 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [aer_bench::main $::argv]
}
