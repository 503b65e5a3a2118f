# Typical channel run

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build typ]
set cells {photoreceptor highpass lowpass_pair rectifier neuron}
source [file join $root scripts deck.tcl]

# Fail with a message
proc fail {message} {
    puts stderr "run_typ: $message"
    exit 1
}

# Find the edges where a column rises through a level
proc rising_edges {times values level} {
    set edges {}
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $level && $value >= $level} {
            lappend edges $time
        }
        set previous $value
    }
    return $edges
}

# Count the edges inside a window
proc count_between {edges from to} {
    set count 0
    foreach edge $edges {
        if {$edge > $from && $edge <= $to} {
            incr count
        }
    }
    return $count
}

proc first_after {edges from} {
    foreach edge $edges {
        if {$edge > $from} {
            return $edge
        }
    }
    return {}
}

# Write the deck
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
file mkdir $run
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $library]} {
    fail "cannot read $library"
}
set deck [file join $run typ.sp]
set body [split [deck::inline [file join $root benches typ.sp] $root] \n]
set channel [open $deck w]
puts $channel [lindex $body 0]
puts $channel ".lib $library tt"
puts $channel ".temp 25"
puts $channel ".param vdd=1.8"
puts $channel ".options gmin=1e-15"
foreach cell $cells {
    puts $channel [deck::inline [file join $root spice $cell.spice] $root]
}
puts $channel [join [lrange $body 1 end] \n]
close $channel
set channel [open [file join $run .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset wr_singlescale"
close $channel

# Run ngspice
puts "running the channel at tt, 1.8 V, 25 C (95 ms of transient)"
cd $run
set log_channel [open typ.log w]
set simulator [open "|stdbuf -oL ngspice -b typ.sp 2>@1" r]
while {[gets $simulator line] >= 0} {
    puts $log_channel $line
    if {[string match "progress:*" $line]} {
        puts "  [string range $line 10 end]"
        flush stdout
    }
}
close $log_channel
if {[catch {close $simulator} message]} {
    fail "ngspice failed, see $run/typ.log: $message"
}
set channel [open typ.log r]
set log [read $channel]
close $channel
if {[regexp -line {^.*(Error|error:).*$} $log bad]} {
    fail "ngspice reported: $bad"
}

# Read the waveforms
if {![file readable typ_waves.dat]} {
    fail "no waveforms in $run"
}
set times {}
set requests {}
set channel [open typ_waves.dat r]
while {[gets $channel line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 5} {
        fail "unexpected line in typ_waves.dat: $line"
    }
    lappend times [lindex $words 0]
    lappend requests [lindex $words 3]
}
close $channel
set edges [rising_edges $times $requests 0.9]

# Print the results table
set rows {
    {"steady light, 5 to 15 ms" 5e-3 15e-3 {}}
    {"+30% step at 15 ms" 15e-3 25e-3 15e-3}
    {"-23% step at 25 ms" 25e-3 35e-3 25e-3}
    {"-30% step at 35 ms" 35e-3 45e-3 35e-3}
    {"+43% step at 45 ms" 45e-3 55e-3 45e-3}
    {"20% chirp, 20 Hz to 1 kHz" 55e-3 95e-3 {}}
}
puts ""
puts [format "%-28s %8s %18s" "interval" "events" "first event (ms)"]
foreach row $rows {
    lassign $row label from to step
    set count [count_between $edges $from $to]
    set latency "-"
    if {$step ne "" && $count > 0} {
        set latency [format "%.3f" [expr {1e3 * ([first_after $edges $from] - $step)}]]
    }
    puts [format "%-28s %8d %18s" $label $count $latency]
}

# Plot the main waveforms
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed, so no plot was made"
}
set plot [file join $run typ_waves.gp]
set channel [open $plot w]
puts $channel "set terminal pngcairo size 900,600 font ',10'"
puts $channel "set output '[file join $run typ_waves.png]'"
puts $channel "set multiplot layout 3,1 title 'Ovaret channel at tt, 1.8 V, 25 C: steps and a chirp'"
puts $channel "set xrange \[0:95\]"
puts $channel "set ylabel 'VDD - vlog (V)'"
puts $channel "plot 'typ_waves.dat' using (\$1*1e3):(1.8-\$2) with lines notitle"
puts $channel "set ylabel 'spike (V)'"
puts $channel "plot 'typ_waves.dat' using (\$1*1e3):3 with lines notitle"
puts $channel "set ylabel 'req (V)'"
puts $channel "set xlabel 'time (ms)'"
puts $channel "plot 'typ_waves.dat' using (\$1*1e3):4 with lines notitle"
puts $channel "unset multiplot"
close $channel
if {[catch {exec gnuplot $plot 2>@1} message]} {
    fail "gnuplot failed: $message"
}
puts ""
puts "waveforms: [file join $run typ_waves.png]"
