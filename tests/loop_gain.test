# Loop-gain bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts loop_gain.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop_gain_test_[pid]]
file mkdir $scratch

# Phase margin of A0 / ((1 + s/p1) (1 + s/p2)), found by bisection
proc expected_margin {a0 p1 p2} {
    set low $p1
    set high [expr {$p2 * $a0}]
    for {set i 0} {$i < 200} {incr i} {
        set w [expr {sqrt($low * $high)}]
        set mag [expr {$a0 / sqrt((1 + pow($w / $p1, 2)) * (1 + pow($w / $p2, 2)))}]
        if {$mag > 1} {set low $w} else {set high $w}
    }
    set pi [expr {acos(-1.0)}]
    return [expr {180 - (atan($w / $p1) + atan($w / $p2)) * 180 / $pi}]
}

# Run the bench script on the test loop
proc run_loop {ctwo device terminal} {
    global root scratch
    set dir [file join $scratch run_$ctwo$device$terminal]
    file mkdir $dir
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel "* empty header"
    close $channel
    set netlist [file join $dir cells.spice]
    file copy -force [file join $root tests cases loop_twopole.spice] $netlist
    set template [file join $dir template.sp]
    set channel [open $template w]
    puts $channel [string map [list ctwo=10p ctwo=$ctwo] [deck::slurp [file join $root tests cases loop_twopole.sp]]]
    close $channel
    set env_save [array get ::env]
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_DIR) $dir
    set status [catch {exec tclsh [file join $root scripts loop_gain.tcl] $template $device $terminal 2>@1} output]
    array unset ::env SIGNOFF_*
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return {}
}

# Netlist surgery
test open-gate {the gate of one device moves to a new node} -body {
    set netlist "* cell\n.subckt c a b\nXM1 a g b b nfet W=1\nXM2 g g b b nfet W=1\n.ends c\n"
    lassign [loopgain::open_terminal $netlist XM1 g] text node
    list $node [regexp -line {^XM1 a g_open b b nfet W=1$} $text] [regexp -line {^XM2 g g b b} $text]
} -result {g 1 1}

test open-drain {a drain moves and continuation lines are joined} -body {
    set netlist ".subckt c a b\nXM1 a g b b nfet\n+ W=1 L=2\n.ends c\n"
    lassign [loopgain::open_terminal $netlist xm1 d] text node
    list $node [regexp -line {^XM1 a_open g b b nfet W=1 L=2$} $text]
} -result {a 1}

test open-missing {a device that is not there fails} -body {
    loopgain::open_terminal ".subckt c a\nXM1 a a a a nfet\n.ends c\n" XM9 g
} -returnCodes error -match glob -result {*XM9 is not in the netlist*}

test open-terminal-name {a terminal other than d g s b fails} -body {
    loopgain::open_terminal ".subckt c a\nXM1 a a a a nfet\n.ends c\n" XM1 x
} -returnCodes error -match glob -result {*terminal must be*}

test open-by-nets {every parallel unit found by its nets is opened} -body {
    set netlist "* extracted\n.subckt c a b\nX0 a g b b nfet w=1\nX1 g g b b nfet w=1\nX2 a g b b nfet w=1\n.ends c\n"
    lassign [loopgain::open_terminal $netlist a:g:b g] text node
    list $node [regexp -all -line {^X[02] a g_open b b nfet w=1$} $text] [regexp -line {^X1 g g b b} $text]
} -result {g 2 1}

test open-by-nets-swapped {a unit listed source first is found, and its drain is opened where it stands} -body {
    set netlist ".subckt c a b\nX0 b g a b nfet w=1\nX1 a g b b nfet w=1\n.ends c\n"
    lassign [loopgain::open_terminal $netlist a:g:b d] text node
    list $node [regexp -line {^X0 b g a_open b nfet w=1$} $text] [regexp -line {^X1 a_open g b b nfet w=1$} $text]
} -result {a 1 1}

test open-by-nets-missing {nets that match no device fail} -body {
    loopgain::open_terminal ".subckt c a b\nX0 a g b b nfet\n.ends c\n" a:b:g g
} -returnCodes error -match glob -result {*a:b:g is not in the netlist*}

test open-by-nets-two-cells {nets that match devices in two cells fail} -body {
    loopgain::open_terminal ".subckt c a b\nX0 a g b b nfet\n.ends c\n.subckt d a b\nX0 a g b b nfet\n.ends d\n" a:g:b g
} -returnCodes error -match glob -result {*more than one cell*}

test open-by-nets-malformed {a pattern of two nets fails} -body {
    loopgain::open_terminal ".subckt c a b\nX0 a g b b nfet\n.ends c\n" a:g g
} -returnCodes error -match glob -result {*D:G:S*}

test open-twice {a device name that appears twice fails} -body {
    loopgain::open_terminal ".subckt c a\nXM1 a a a a nfet\n.ends c\n.subckt d a\nXM1 a a a a nfet\n.ends d\n" XM1 g
} -returnCodes error -match glob -result {*appears 2 times*}

# Known loops
test margin-known {a two-pole loop gives its computed phase margin} -body {
    lassign [run_loop 10p XMfirst g] status output
    set margin [figure $output phase_margin_deg]
    set expected [expected_margin 100 1000 1e5]
    list $status [expr {$margin ne "" && abs($margin - $expected) < 1.0}]
} -result {0 1}

test margin-second-pole {moving the second pole down ten times is seen} -body {
    lassign [run_loop 100p XMfirst g] status output
    set margin [figure $output phase_margin_deg]
    set expected [expected_margin 100 1000 1e4]
    list $status [expr {$margin ne "" && abs($margin - $expected) < 1.0}]
} -result {0 1}

test margin-missing-device {a device that is not in the cell fails the bench} -body {
    lassign [run_loop 10p XMnone g] status output
    list $status [string match *XMnone* $output]
} -result {1 1}

test margin-no-env {the bench fails without the sign-off environment} -body {
    set status [catch {exec tclsh [file join $root scripts loop_gain.tcl] x XM1 g 2>@1} output]
    list $status [string match *SIGNOFF_NETLIST* $output]
} -result {1 1}

# Report and clean up
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
