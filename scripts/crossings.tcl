# Crossings of the corner ranges
#
# Usage: tclsh scripts/crossings.tcl [BENCH ...]
#
# Runs each block's shortest bench once at the crossings that the ranges of
# process, supply, temperature and passives allow beyond the sign-off corners:
# fast and hot at low supply, and the passives against the transistors (ff with
# high capacitors and resistors, ss with low ones). The slow corner is itself the
# slow and cold crossing. Results go to build/crossings and a table to stdout.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build crossings]
set config signoff/ovaret.toml
set benches {pr_loop center_ac core_dc rect_loop neuron_clock hp_loop_state hp_loop_out hp_loop_square lp_loop}
if {[llength $argv] > 0} {
    set benches $argv
}

# Crossings as name, sign-off corner, extra arguments and passive swap
set crossings {
    slow_cold      slow {}             {}
    fast_hot_low   fast {--at vdd=1.62} {}
    fast_caps_high fast {}             {low high}
    slow_caps_low  slow {}             {high low}
}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# Keep the figure lines of a log
proc figures {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            lappend out "$name=$value"
        }
    }
    return $out
}

# Read and write whole files
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Rerun one deck of a sign-off run with the other passive corner
# A deck bench keeps the corner's model includes in run.sp; a command bench
# keeps them in header.spice, which its own loop.sp includes.
proc swap_passives {folder from to} {
    set map [list parameters_cap_$from parameters_cap_$to \
        parameters_res_$from parameters_res_$to \
        res_${from}__cap_$from res_${to}__cap_$to]
    if {[file readable [file join $folder run.sp]]} {
        set text [slurp [file join $folder run.sp]]
        set swapped [string map $map $text]
    } elseif {[file readable [file join $folder loop.sp]] && [file readable [file join $folder header.spice]]} {
        set header [slurp [file join $folder header.spice]]
        set header_swapped [string map $map $header]
        if {$header_swapped eq $header} {
            fail "no passive corner to swap in $folder/header.spice"
        }
        spit [file join $folder header_swapped.spice] $header_swapped
        set text [slurp [file join $folder loop.sp]]
        set swapped [string map [list [file join $folder header.spice] [file join $folder header_swapped.spice]] $text]
    } else {
        fail "no deck in $folder"
    }
    if {$swapped eq $text} {
        fail "no passive corner to swap in $folder"
    }
    spit [file join $folder swapped.sp] $swapped
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b swapped.sp 2>@1} log]
    cd $previous
    spit [file join $folder swapped.log] $log
    if {$status != 0 || [regexp -line {^.*(Error|error:).*$} $log bad]} {
        return "error"
    }
    return [figures $log]
}

cd $root
file mkdir $out
set table {}
foreach bench $benches {
    foreach {name corner extra swap} $crossings {
        set folder [file join $out $bench.$name]
        puts "running $bench at $name"
        set status [catch {exec signoff sim $config $bench --corner $corner --samples 0 {*}$extra --out $folder 2>@1} log]
        if {$status != 0} {
            lappend table [list $bench $name "failed: [lindex [split [string trim $log] \n] end]"]
            continue
        }
        if {$swap eq {}} {
            set result [figures [join [lmap line [split $log \n] {
                expr {[regexp {^\S+ \S+.*: (.*)$} $line -> rest] ? [string map {", " "\n"} $rest] : ""}
            }] \n]]
        } else {
            set runs [glob -nocomplain -type d [file join $folder spec $bench $corner*]]
            if {[llength $runs] == 0} {
                set runs [glob -nocomplain -type d [file join $folder spec $bench *]]
            }
            set result {}
            foreach run [lsort $runs] {
                lappend result {*}[swap_passives $run {*}$swap]
            }
        }
        lappend table [list $bench $name [join $result ", "]]
    }
}

# Print the table
puts ""
puts "| bench | crossing | figures |"
puts "|---|---|---|"
foreach row $table {
    lassign $row bench name result
    puts "| $bench | $name | $result |"
}
