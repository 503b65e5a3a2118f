# Open-loop gain bench

source [file join [file dirname [info script]] deck.tcl]

namespace eval loopgain {
    variable terminals {d 1 g 2 s 3 b 4}
    variable usage {usage: tclsh scripts/loop_gain.tcl TEMPLATE DEVICE TERMINAL

Opens the loop at one terminal (d, g, s or b) of one device of the cell
netlist in $SIGNOFF_NETLIST. DEVICE is an instance name, or the device's
drain, gate and source nets as D:G:S, which also finds it in an extracted
netlist, where devices are renumbered and may be drawn as several parallel
units; every unit is then opened. That terminal moves to a new node named
after the old one with the suffix _open, and the template deck closes the
loop again for DC through a large inductor and drives the opened node through
a large capacitor. In the template, @NODE@ stands for the original node and
@OPEN@ for the opened one.}
}

# Join SPICE continuation lines
proc loopgain::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Move one terminal of one device to a new node
# Returns the rewritten netlist and the name of the node that was opened.
proc loopgain::open_terminal {netlist device terminal} {
    variable terminals
    if {![dict exists $terminals $terminal]} {
        error "terminal must be one of d g s b, not '$terminal'"
    }
    set index [dict get $terminals $terminal]
    set pattern [split $device :]
    if {[llength $pattern] != 1 && [llength $pattern] != 3} {
        error "device must be a name or D:G:S, not '$device'"
    }
    set found 0
    set cells {}
    set cell {}
    set nodes {}
    set out {}
    foreach line [logical_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set cell [lindex $words 1]
        }
        if {[llength $words] > 4 && [matches $words $pattern]} {
            incr found
            lappend cells $cell
            set at [position $words $pattern $index]
            lappend nodes [lindex $words $at]
            lset words $at "[lindex $words $at]_open"
            set line [join $words " "]
        }
        lappend out $line
    }
    if {$found == 0} {
        error "device $device is not in the netlist"
    }
    if {[llength $pattern] == 1 && $found > 1} {
        error "device $device appears $found times in the netlist"
    }
    if {[llength [lsort -unique $cells]] > 1} {
        error "device $device is found in more than one cell: [lsort -unique $cells]"
    }
    if {[llength [lsort -unique $nodes]] > 1} {
        error "the units of $device have their $terminal terminal on different nodes"
    }
    return [list [join $out \n] [lindex $nodes 0]]
}

# Match a device line by instance name or by its drain, gate and source
# An extraction may list a device's source first, so drain and source match in
# either order.
proc loopgain::matches {words pattern} {
    if {![string match -nocase {[XM]*} [lindex $words 0]]} {
        return 0
    }
    if {[llength $pattern] == 1} {
        return [string equal -nocase [lindex $words 0] $pattern]
    }
    lassign $pattern drain gate source
    lassign [lrange $words 1 3] first middle last
    if {![string equal -nocase $gate $middle]} {
        return 0
    }
    return [expr {([string equal -nocase $drain $first] && [string equal -nocase $source $last])
        || ([string equal -nocase $drain $last] && [string equal -nocase $source $first])}]
}

# Word index of the terminal to open on a matched line
proc loopgain::position {words pattern index} {
    if {[llength $pattern] == 1 || $index == 2 || $index == 4} {
        return $index
    }
    set net [lindex $pattern [expr {$index == 1 ? 0 : 2}]]
    if {[string equal -nocase [lindex $words 1] $net]} {
        return 1
    }
    return 3
}

# Put the header, the opened cells and the template together
proc loopgain::deck {template header cells node} {
    set lines [split $template \n]
    set title [lindex $lines 0]
    set body [join [lrange $lines 1 end] \n]
    set body [string map [list @NODE@ $node @OPEN@ ${node}_open] $body]
    return "$title\n.include $header\n.include $cells\n$body\n"
}

# Keep the figure lines of an ngspice log
proc loopgain::figures {log} {
    set out {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            lappend out "$name = $value"
        }
    }
    return $out
}

proc loopgain::main {argv} {
    variable usage
    if {[llength $argv] != 3} {
        error $usage
    }
    lassign $argv template device terminal
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)

    puts stderr "opening $device at its $terminal terminal"
    lassign [open_terminal [deck::slurp $::env(SIGNOFF_NETLIST)] $device $terminal] cells node
    set cellfile [file join $dir cells_open.spice]
    set channel [open $cellfile w]
    puts $channel $cells
    close $channel

    set deckfile [file join $dir loop.sp]
    set channel [open $deckfile w]
    puts -nonewline $channel [deck [deck::inline $template [pwd]] $::env(SIGNOFF_HEADER) $cellfile $node]
    close $channel

    puts stderr "running ngspice on $deckfile"
    if {[catch {exec ngspice -b $deckfile 2>@1} log]} {
        puts stderr $log
        error "ngspice failed"
    }
    set logfile [file join $dir loop.log]
    set channel [open $logfile w]
    puts $channel $log
    close $channel
    if {[regexp -line {^.*(Error|error:|failed).*$} $log bad]} {
        error "ngspice reported: $bad"
    }
    set result [figures $log]
    if {[llength $result] == 0} {
        error "no figure in $logfile"
    }
    puts [join $result \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {loopgain::main $argv} message]} {
        puts stderr "loop_gain: $message"
        exit 1
    }
}
