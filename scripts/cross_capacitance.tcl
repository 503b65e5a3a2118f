# Cross-domain capacitance of one net

namespace eval crosscap {
    variable mim_area_ff 2.0
    variable mim_perimeter_ff 0.19
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    variable usage {usage: tclsh scripts/cross_capacitance.tcl CELL NET FIGURE OWN_NETS

Sums every capacitor of subcircuit CELL in $SIGNOFF_NETLIST (an extracted
netlist) between NET and any net that is not in the comma-separated list
OWN_NETS of its own domain, and prints FIGURE in fF. MIM capacitors count
by their drawn area and perimeter.}
}

# Read a SPICE number with an optional scale suffix
proc crosscap::number {text} {
    variable suffixes
    if {[regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)$} $text -> mantissa suffix]} {
        set scale 1.0
        if {$suffix ne ""} {
            set scale [dict get $suffixes [string tolower $suffix]]
        }
        return [expr {$mantissa * $scale}]
    }
    error "'$text' is not a number"
}

# Join SPICE continuation lines
proc crosscap::logical_lines {text} {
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

# Sum the capacitance from one net to the other domain
# Returns the total in F and a dictionary of the parts by far net.
proc crosscap::measure {netlist cell net own} {
    variable mim_area_ff
    variable mim_perimeter_ff
    set inside 0
    set seen_cell 0
    set seen_net 0
    set parts {}
    foreach line [logical_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            if {$inside} {
                set seen_cell 1
                if {[lsearch -nocase [lrange $words 2 end] $net] >= 0} {
                    set seen_net 1
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [llength $words] == 0 || [string match {[*$]*} $first]} {
            continue
        }
        if {[lsearch -nocase [lrange $words 1 end] $net] >= 0} {
            set seen_net 1
        }
        if {[string match c* $first]} {
            if {[llength $words] < 4} {
                error "capacitor line too short: '$line'"
            }
            lassign $words name a b value
            set value [number $value]
        } elseif {[string match x* $first] && [lsearch -glob [string tolower $words] *cap_mim*] >= 0} {
            lassign $words name a b
            set w {}
            set l {}
            foreach word $words {
                regexp -nocase {^w=(\S+)$} $word -> w
                regexp -nocase {^l=(\S+)$} $word -> l
            }
            if {$w eq "" || $l eq ""} {
                error "MIM capacitor without w and l: '$line'"
            }
            set w [number $w]
            set l [number $l]
            set value [expr {($mim_area_ff * $w * $l + $mim_perimeter_ff * 2 * ($w + $l)) * 1e-15}]
        } else {
            continue
        }
        if {[string equal -nocase $a $net]} {
            set far $b
        } elseif {[string equal -nocase $b $net]} {
            set far $a
        } else {
            continue
        }
        if {[string equal -nocase $far $net] || [lsearch -nocase $own $far] >= 0} {
            continue
        }
        dict incr parts [string tolower $far] 0
        dict set parts [string tolower $far] [expr {[dict get $parts [string tolower $far]] + $value}]
    }
    if {!$seen_cell} {
        error "cell $cell is not in the netlist"
    }
    if {!$seen_net} {
        error "net $net is not in cell $cell"
    }
    set total 0.0
    dict for {far value} $parts {
        set total [expr {$total + $value}]
    }
    return [list $total $parts]
}

proc crosscap::main {argv} {
    variable usage
    if {[llength $argv] != 4} {
        error $usage
    }
    lassign $argv cell net figure own
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST is not set"
    }
    set path $::env(SIGNOFF_NETLIST)
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set netlist [read $channel]
    close $channel

    puts stderr "reading the capacitance of $net in $cell from $path"
    lassign [measure $netlist $cell $net [split $own ,]] total parts
    dict for {far value} $parts {
        puts stderr [format "  to %-10s %8.3f fF" $far [expr {$value * 1e15}]]
    }
    puts [format "%s = %.4f" $figure [expr {$total * 1e15}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {crosscap::main $argv} message]} {
        puts stderr "cross_capacitance: $message"
        exit 1
    }
}
