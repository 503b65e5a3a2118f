# Electrical characteristics table

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval characteristics {
    variable usage {usage: tclsh scripts/characteristics.tcl SPEC_DIR ?DOCUMENT ...?

Reads spec/values.csv of a sign-off run of signoff/ovaret.toml and prints,
for each row that this script lists, its limit from the configuration (the
locked limits and the project's rows), and the least, the typical and the
greatest value over the corners, the mismatch samples and the conditions of
the row, as a Markdown table for the datasheet and the README. Typical is the
value at tt with no mismatch, at the condition named in the list where the row
has several. A listed row that is missing from the file fails. Given
documents, it writes the table into each between the lines
"<!-- begin characteristics -->" and "<!-- end characteristics -->" instead.}

    # Rows, what they are, typical condition, where they were simulated.
    # The first row named gives the typical value; min and max take in all.
    variable rows {
        {{latency_20pct}                                  "First spike after a 20% step at 1 nA"                {}     "channel, extracted core"}
        {{latency_30pct latency_30pct_mismatch}           "First spike after a 30% step at 1 nA"                {}     "channel, extracted core"}
        {{steady_spikes steady_spikes_mismatch steady_spikes_typ} "Spikes in 10 ms of steady light at 1 nA"     {}     "channel, extracted core"}
        {{step30_margin step30_margin_mismatch}           "Membrane peak over threshold, 30% step"              {}     "channel, extracted core"}
        {{center_peak}                                    "Centre band-pass peak frequency"                     {}     "channel, extracted core"}
        {{adaptation}                                     "Rectified step peak, largest over smallest, 100 pA to 10 nA" {} "channel, extracted core"}
        {{ripple_1k}                                      "20 mV ripple at 1 kHz over a 1% contrast"            {}     "channel, extracted core"}
        {{ripple_100k}                                    "20 mV ripple at 100 kHz over a 1% contrast"          {}     "channel, extracted core"}
        {{core_offset}                                    "Centre-minus-surround offset, sigma of 16 samples"   {}     "extracted core"}
        {{core_mean_offset}                               "Centre-minus-surround offset, no mismatch"           {}     "extracted core"}
        {{power}                                          "Quiescent power at 1 nA, controller at 100 kHz"      {}     "channel, extracted core, controller's cells"}
        {{powerup_highpass_current}                       "vt below VDD at the release after a ramp from 0 V"   tramp=10u "channel, extracted core"}
        {{powerup_settling}                               "vt within 1 mV of its operating point after a ramp from 0 V"  tramp=10u "channel, extracted core"}
        {{powerup_surround_settling}                      "Surround within 1 mV of its operating point after a ramp from 0 V, not met: still off at the step, 60 ms" tramp=10u "channel, extracted core"}
        {{powerup_steady_spikes}                          "Spikes in 10 ms after a 50 ms rst_n hold from 0 V"   tramp=10u "channel, extracted core"}
        {{powerup_latency}                                "First spike after a 30% step, after power-up"        tramp=10u "channel, extracted core"}
        {{output_pair_headroom}                           "Output pair source-drain voltage at 1 nA"            {}     "extracted core"}
        {{pr_bandwidth}                                   "Photoreceptor bandwidth at 100 pA, highpass inputs by a stand-in" iph=100p "schematic"}
        {{pr_stability}                                   "Photoreceptor phase margin, 100 pA to 10 nA"         iph=1n "schematic"}
        {{lp_supply_shift}                                "Centre current for a 20 mV supply rise"              {}     "extracted core"}
        {{hp_supply_shift}                                "Highpass output for a 20 mV supply rise, 100 pA to 10 nA" iph=1n "extracted core"}
        {{events_per_spike_10mhz}                         "Requests per spike, controller at 10 MHz"            {}     "channel, extracted core"}
        {{clock_independence}                             "Spike count, 10 MHz against 100 kHz clock"           {}     "channel, extracted core"}
        {{model_threshold}                                "Neuron threshold at the rectifier output (fitted)"   {}     "schematic"}
        {{model_agreement}                                "Model against transistors, mean first-spike latency" {}     "model and channel"}
        {{aer_bench}                                      "Controller mismatches against its reference"         {}     "logic, Icarus"}
        {{aer_bench_coverage}                             "Handshakes checked"                                  {}     "logic, Icarus"}
        {{aer_reset}                                      "Output bits unknown after reset"                     {}     "logic, Icarus"}
        {{aer_route}                                      "Routing violations, controller"                      {}     "OpenROAD, sky130_fd_sc_hd"}
        {{aer_setup_slow}                                 "Setup slack at 10 MHz, slow, 5% derate"              {}     "OpenROAD, sky130_fd_sc_hd"}
        {{aer_hold_slow}                                  "Hold slack, slow, 5% derate"                         {}     "OpenROAD, sky130_fd_sc_hd"}
        {{aer_setup_fast}                                 "Setup slack at 10 MHz, fast, 5% derate"              {}     "OpenROAD, sky130_fd_sc_hd"}
        {{aer_hold_fast}                                  "Hold slack, fast, 5% derate"                         {}     "OpenROAD, sky130_fd_sc_hd"}
    }
}

# Read the limits of the [[spec]] rows of configuration files
# Returns a dictionary of row -> limit text.
proc characteristics::read_limits {paths} {
    set limits [dict create]
    foreach path $paths {
        set text [deck::slurp $path]
        foreach block [lrange [split [string map {"\n\[\[" "\x01"} "\n$text"] \x01] 1 end] {
            if {![string match {spec]]*} $block]} {
                continue
            }
            if {![regexp -line {^name = "([^"]+)"} $block -> name]} {
                error "$path: a \[\[spec\]\] row without a name"
            }
            # The limits are kept as the file writes them
            set least ""
            set most ""
            regexp -line {^min = (\S+)} $block -> least
            regexp -line {^max = (\S+)} $block -> most
            if {$least ne "" && $most ne "" && $least == $most} {
                set limit "exactly $least"
            } elseif {$least ne "" && $most ne ""} {
                set limit "$least to $most"
            } elseif {$most ne ""} {
                set limit "at most $most"
            } elseif {$least ne ""} {
                set limit "at least $least"
            } else {
                error "$path: row $name has no limit"
            }
            dict set limits $name $limit
        }
    }
    return $limits
}

# Read values.csv into a dictionary of row -> list of {where value unit}
proc characteristics::read_values {path} {
    set lines [split [deck::slurp $path] \n]
    set header [lindex $lines 0]
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '$header'"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        # A quoted field may hold commas
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]+),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            error "$path:$number: unparsed line '$line'"
        }
        set where [string trim $where \"]
        if {![string is double -strict $value]} {
            error "$path:$number: '$value' is not a number"
        }
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

# Format a value with three significant figures, or as a whole number from 100
proc characteristics::format_value {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    if {abs($value) >= 100} {
        return [format %.0f $value]
    }
    set text [format %.3g $value]
    if {[string match *e* $text]} {
        return [format %.4f $value]
    }
    return $text
}

proc characteristics::table {values limits} {
    variable rows
    set lines {}
    lappend lines "| characteristic | limit | min | typ | max | unit | run (rows) |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach entry $rows {
        lassign $entry names label condition run
        set all {}
        set typical {}
        set unit ""
        set nominal [expr {$condition eq "" ? "tt" : "tt $condition"}]
        foreach row $names {
            if {![dict exists $values $row]} {
                error "row $row is not in the run's values"
            }
            foreach item [dict get $values $row] {
                lassign $item where value unit
                lappend all $value
                if {$typical eq "" && $row eq [lindex $names 0] && ($where eq $nominal || [string match "tt, *" $where])} {
                    set typical $value
                }
            }
        }
        if {$typical eq ""} {
            error "row [lindex $names 0] has no value at $nominal"
        }
        if {![dict exists $limits [lindex $names 0]]} {
            error "row [lindex $names 0] has no limit"
        }
        set all [lsort -real $all]
        set least [format_value [lindex $all 0]]
        set greatest [format_value [lindex $all end]]
        if {[llength $all] == 1} {
            set least ""
            set greatest ""
        }
        set keys "`[join $names "`, `"]`"
        set limit [dict get $limits [lindex $names 0]]
        lappend lines "| $label | $limit | $least | [format_value $typical] | $greatest | $unit | $run ($keys) |"
    }
    return [join $lines \n]
}

# Replace the lines between a document's begin and end markers
proc characteristics::splice {text name table} {
    set begin "<!-- begin $name -->"
    set end "<!-- end $name -->"
    set lines [split $text \n]
    set first [lsearch -all -exact $lines $begin]
    set last [lsearch -all -exact $lines $end]
    if {[llength $first] != 1 || [llength $last] != 1} {
        error "expected one '$begin' and one '$end' line, found [llength $first] and [llength $last]"
    }
    if {$last < $first} {
        error "'$end' comes before '$begin'"
    }
    return [join [concat [lrange $lines 0 $first] [split $table \n] [lrange $lines $last end]] \n]
}

# Write the table into each document
proc characteristics::write_into {documents table} {
    foreach path $documents {
        set text [splice [deck::slurp $path] characteristics $table]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts "characteristics: wrote the table into $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr $characteristics::usage
        exit 1
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set configurations [list [file join $root signoff ovaret.limits.toml] [file join $root signoff ovaret.toml]]
    if {[catch {
        set values [characteristics::read_values [file join [lindex $argv 0] values.csv]]
        set table [characteristics::table $values [characteristics::read_limits $configurations]]
        if {[llength $argv] == 1} {
            puts $table
        } else {
            characteristics::write_into [lrange $argv 1 end] $table
        }
    } message]} {
        puts stderr "characteristics: $message"
        exit 1
    }
}
