# Controller netlist tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. scripts aer_netlist.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aer_netlist_test_[pid]]
file mkdir $scratch

proc case {name} {
    global cases
    file join $cases $name
}

proc fails_on {script pattern} {
    set status [catch {uplevel 1 $script} message]
    list $status [string match $pattern $message]
}

proc library {} {
    aernetlist::subcircuit_ports [deck::slurp [case aer_netlist_cells.spice]]
}

proc netlist {} {
    aernetlist::read_verilog [deck::slurp [case aer_netlist.v]]
}

puts "reading the kit's port order and a synthesised netlist"

test ports-known {ports in order, across a continuation line} -body {
    library
} -result {sky130_fd_sc_hd__dfrtp_1 {CLK D RESET_B VGND VNB VPB VPWR Q} sky130_fd_sc_hd__conb_1 {VGND VNB VPB VPWR HI LO}}

test verilog-known {instances, escaped bus bits and an alias} -body {
    set result [netlist]
    list [dict get $result ports] [llength [dict get $result instances]] [lindex [dict get $result instances] 2] [dict get $result aliases]
} -result {{clk rst_n q} 3 {stage_b sky130_fd_sc_hd__dfrtp_1 {CLK clk D {sync.stage[0]} Q {sync.stage[1]} RESET_B rst_n}} {{q {sync.stage[1]}}}}

test verilog-garbled {a connection that is not a net fails} -body {
    fails_on {aernetlist::read_verilog [deck::slurp [case aer_netlist_garbled.v]]} {*cannot read the net '_0_ + 1'}
} -result {1 1}

test verilog-empty {a module without instances fails} -body {
    fails_on {aernetlist::read_verilog "module m(a);\n  input a;\nendmodule\n"} {the module holds no instance}
} -result {1 1}

puts "writing the transistor netlist"

test spice-known {pins by name, supplies, an open output and an aliased port} -body {
    aernetlist::spice [netlist] [library]
} -result {.subckt aer_handshake clk rst_n q vpwr vgnd
X_1_ vgnd vgnd vpwr vpwr _0_ open_1 sky130_fd_sc_hd__conb_1
X_2_ clk _0_ rst_n vgnd vgnd vpwr vpwr sync_stage_0 sky130_fd_sc_hd__dfrtp_1
Xstage_b clk sync_stage_0 rst_n vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
.ends aer_handshake}

test spice-unknown-cell {a cell the kit lacks fails} -body {
    set cells [dict remove [library] sky130_fd_sc_hd__conb_1]
    fails_on {aernetlist::spice [netlist] $cells} {_1_: the kit has no subcircuit sky130_fd_sc_hd__conb_1}
} -result {1 1}

test spice-open-input {an input left open fails} -body {
    set design [netlist]
    set instances [dict get $design instances]
    lset instances 1 2 [dict remove [lindex $instances 1 2] D]
    dict set design instances $instances
    fails_on {aernetlist::spice $design [library]} {_2_: pin D of sky130_fd_sc_hd__dfrtp_1 is not connected}
} -result {1 1}

test spice-extra-pin {a pin the cell lacks fails} -body {
    set design [netlist]
    set instances [dict get $design instances]
    lset instances 1 2 [dict merge [lindex $instances 1 2] {SET_B rst_n}]
    dict set design instances $instances
    fails_on {aernetlist::spice $design [library]} {_2_: sky130_fd_sc_hd__dfrtp_1 has no pin SET_B}
} -result {1 1}

puts "synthesising the controller"

test script-controller {the controller gives 14 flip-flops and one clock gate} -body {
    set output [file join $scratch aer_handshake.spice]
    set status [catch {exec [info nameofexecutable] $script $output 2>@1} log]
    set text [deck::slurp $output]
    list $status [regexp -all -line {sky130_fd_sc_hd__df\w+$} $text] [regexp -all -line {sky130_fd_sc_hd__dlclkp_1$} $text] \
        [regexp -line {^\.subckt aer_handshake clk rst_n spike ack req reset vpwr vgnd$} $text]
} -result {0 14 1 1}

test script-usage {the script needs one output path} -body {
    catch {exec [info nameofexecutable] $script 2>@1} log
    string match *usage* $log
} -result 1

# Report and clean up
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
