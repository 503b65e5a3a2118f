#!/usr/bin/env tclsh
# Controller transistor netlist

source [file join [file dirname [info script]] deck.tcl]

namespace eval aernetlist {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable design aer_handshake
    variable ports {clk rst_n spike ack req reset}
    variable library sky130_fd_sc_hd__tt_025C_1v80.lib

    # Cells that the flow's platform leaves out
    variable dont_use {*lpflow* *probe*}

    # Supply pins, and the output pins that may be left open
    variable supplies {VPWR vpwr VPB vpwr VGND vgnd VNB vgnd}
    variable outputs {Q Q_N HI LO X Y GCLK}
}

# Read the port order of every subcircuit in a SPICE library
proc aernetlist::subcircuit_ports {text} {
    set result [dict create]
    set current {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            set current $name
            dict set result $name [regexp -all -inline {\S+} $rest]
        } elseif {$current ne "" && [regexp {^\+(.*)$} $line -> rest]} {
            dict lappend result $current {*}[regexp -all -inline {\S+} $rest]
        } else {
            set current {}
        }
    }
    return $result
}

# Read a net reference of the structural Verilog
proc aernetlist::net_name {text where} {
    set text [string trim $text]
    if {[regexp {^\\(\S+)\s*(\[\d+\])?$} $text -> escaped index]} {
        return $escaped$index
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?$} $text]} {
        return $text
    }
    error "$where: cannot read the net '$text'"
}

# Read the instances and aliases of a flat structural Verilog netlist
# Returns a dict with the module's ports, its instances as name, cell and
# pin list, and its aliases as pairs of nets.
proc aernetlist::read_verilog {text} {
    set modules [regexp -all -inline {\mmodule\s+\S+\s*\(} $text]
    if {[llength $modules] != 1} {
        error "expected one module, found [llength $modules]"
    }
    if {![regexp {\mmodule\s+(\S+)\s*\(([^)]*)\);(.*)\mendmodule\M} $text -> name portlist body]} {
        error "cannot read the module header"
    }
    set ports [lmap port [split $portlist ,] {string trim $port}]

    set instances {}
    set aliases {}
    set number 0
    foreach statement [split $body ";"] {
        incr number
        set statement [string trim [regsub -all {/\*.*?\*/} $statement {}]]
        if {$statement eq ""} {
            continue
        }
        set where "statement $number"
        if {[regexp {^(input|output|inout|wire)\M} $statement]} {
            continue
        }
        if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
            lappend aliases [list [net_name $left $where] [net_name $right $where]]
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
            error "$where: cannot read '[string range $statement 0 60]'"
        }
        if {[regexp {^\\(\S+)$} $instance -> escaped]} {
            set instance $escaped
        }
        set pins {}
        foreach connection [split $connections ,] {
            set connection [string trim $connection]
            if {![regexp {^\.(\w+)\s*\((.*)\)$} $connection -> pin net]} {
                error "$where: cannot read the connection '$connection' of $instance"
            }
            if {[string trim $net] eq ""} {
                lappend pins $pin {}
            } else {
                lappend pins $pin [net_name $net "$where, pin $pin of $instance"]
            }
        }
        lappend instances [list $instance $cell $pins]
    }
    if {[llength $instances] == 0} {
        error "the module holds no instance"
    }
    return [dict create name $name ports $ports instances $instances aliases $aliases]
}

# Follow a chain of aliases to its last net
proc aernetlist::alias_root {parent name} {
    while {[dict exists $parent $name]} {
        set name [dict get $parent $name]
    }
    return $name
}

# Give every net a SPICE node name
# Aliased nets share one node, named after a port where there is one.
proc aernetlist::node_names {netlist} {
    set ports [dict get $netlist ports]
    set parent [dict create]
    foreach pair [dict get $netlist aliases] {
        lassign $pair left right
        set a [alias_root $parent $left]
        set b [alias_root $parent $right]
        if {$a eq $b} {
            continue
        }
        if {$b in $ports} {
            dict set parent $a $b
        } else {
            dict set parent $b $a
        }
    }

    set names [dict create]
    set used $ports
    set nets $ports
    foreach instance [dict get $netlist instances] {
        foreach {pin net} [lindex $instance 2] {
            if {$net ne ""} {
                lappend nets $net
            }
        }
    }
    foreach net [lsort -unique $nets] {
        set top [alias_root $parent $net]
        if {$top in $ports} {
            dict set names $net $top
            continue
        }
        if {![dict exists $names $top]} {
            set node [regsub -all {[^A-Za-z0-9_]} [string trimright $top \]] _]
            set base $node
            set suffix 1
            while {$node in $used} {
                set node ${base}_$suffix
                incr suffix
            }
            lappend used $node
            dict set names $top $node
        }
        dict set names $net [dict get $names $top]
    }
    return $names
}

# Write the netlist as instances of the kit's subcircuits
# Pins are matched by name. The power pins go to vpwr and vgnd, an output
# left open gets a node of its own, and any other pin left open fails.
proc aernetlist::spice {netlist library_ports} {
    variable supplies
    variable outputs
    set names [node_names $netlist]
    set ports [dict get $netlist ports]
    set lines [list ".subckt [dict get $netlist name] [join $ports] vpwr vgnd"]
    set open 0
    foreach instance [dict get $netlist instances] {
        lassign $instance name cell pins
        if {![dict exists $library_ports $cell]} {
            error "$name: the kit has no subcircuit $cell"
        }
        set nodes {}
        foreach port [dict get $library_ports $cell] {
            if {[dict exists $supplies $port]} {
                lappend nodes [dict get $supplies $port]
            } elseif {[dict exists $pins $port] && [dict get $pins $port] ne ""} {
                lappend nodes [dict get $names [dict get $pins $port]]
            } elseif {$port in $outputs} {
                lappend nodes open_[incr open]
            } else {
                error "$name: pin $port of $cell is not connected"
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [dict get $library_ports $cell]} {
                error "$name: $cell has no pin $pin"
            }
        }
        set instance_name X[regsub -all {[^A-Za-z0-9_]} $name _]
        lappend lines "$instance_name [join $nodes] $cell"
    }
    lappend lines ".ends [dict get $netlist name]"
    return [join $lines \n]
}

# Synthesise the controller to the kit's cells with Yosys
proc aernetlist::synthesise {folder} {
    variable root
    variable design
    variable library
    variable dont_use

    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $library]
    set rtl [file join $root rtl $design.sv]
    foreach path [list $liberty $rtl] {
        if {![file isfile $path]} {
            error "$path: no such file"
        }
    }
    set avoid [join [lmap pattern $dont_use {list -dont_use $pattern}]]
    set verilog [file join $folder $design.v]
    set script [file join $folder synth.ys]
    set log [file join $folder yosys.log]
    file delete $verilog
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty -lib $liberty" \
        "read_slang $rtl --top $design" \
        "hierarchy -check -top $design" \
        "synth -top $design -flatten" \
        "dfflibmap $avoid -liberty $liberty" \
        "abc $avoid -liberty $liberty" \
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
        "opt_clean -purge" \
        "check -assert" \
        "write_verilog -noattr -noexpr -nohex -nodec $verilog"] \n]
    close $channel
    if {[catch {exec yosys -q -l $log $script >/dev/null 2>@1} message]} {
        error "yosys failed (see $log): $message"
    }
    if {![file isfile $verilog]} {
        error "yosys left no $verilog"
    }
    return $verilog
}

proc aernetlist::main {arguments} {
    variable root
    variable design
    variable ports

    if {[llength $arguments] != 1} {
        puts stderr "usage: aer_netlist.tcl OUTPUT.spice"
        return 2
    }
    set output [file normalize [lindex $arguments 0]]
    if {[catch {
        if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)]} {
            error "PDK_ROOT does not name a folder"
        }
        if {[auto_execok yosys] eq ""} {
            error "yosys is not on PATH"
        }
        set folder [file join [file dirname $output] aer_netlist]
        file mkdir $folder
        file delete $output

        # Synthesise
        puts "aer_netlist: synthesising rtl/$design.sv to sky130_fd_sc_hd"
        flush stdout
        set netlist [read_verilog [deck::slurp [synthesise $folder]]]
        if {[lsort [dict get $netlist ports]] ne [lsort $ports]} {
            error "the synthesised ports are [dict get $netlist ports], not $ports"
        }
        dict set netlist ports $ports

        # Match the kit's subcircuits
        set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        set text [spice $netlist [subcircuit_ports [deck::slurp $library]]]
        set cells [lmap instance [dict get $netlist instances] {lindex $instance 1}]
        set flops [llength [lsearch -all $cells sky130_fd_sc_hd__df*]]
        set gates [llength [lsearch -all $cells sky130_fd_sc_hd__dlclkp*]]
        if {$gates != 1} {
            error "expected one clock gate, found $gates"
        }

        set channel [open $output w]
        puts $channel "* Handshake controller in sky130_fd_sc_hd cells"
        puts $channel "* Synthesised from rtl/$design.sv by scripts/aer_netlist.tcl"
        puts $channel $text
        close $channel
        puts "aer_netlist: [llength $cells] cells, $flops flip-flops and $gates clock gate in [file tail $output]"
    } message]} {
        puts stderr "aer_netlist: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [aernetlist::main $::argv]
}
