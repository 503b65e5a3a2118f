# Datasheet curves

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts deck.tcl]

proc fail {message} {
    puts stderr "datasheet plots: $message"
    exit 1
}

# Check that a data file exists and holds numbers
proc data_file {path columns} {
    if {[catch {deck::slurp $path} text]} {
        fail $text
    }
    set rows 0
    foreach line [split $text \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < $columns} {
            fail "$path: short line '$line'"
        }
        foreach word [lrange $words 0 [expr {$columns - 1}]] {
            if {![string is double -strict $word]} {
                fail "$path: '$word' is not a number"
            }
        }
        incr rows
    }
    if {$rows < 2} {
        fail "$path holds no data"
    }
    return $path
}

proc gnuplot {name script} {
    global root
    set path [file join $root build datasheet $name.gp]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 640,400 font ',9'"
    puts $channel "set output '[file join $root doc $name.png]'"
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot failed on $name: $message"
    }
    puts "wrote doc/$name.png"
}

if {[llength $argv] != 2} {
    puts stderr {usage: tclsh scripts/datasheet_plots.tcl SPEC_DIR RECORDS_DIR

SPEC_DIR is the spec folder of a sign-off run of signoff/ovaret.toml (the
benches' own output), RECORDS_DIR the output of scripts/model_records.tcl.
Writes doc/center_response.png, doc/step_response.png,
doc/latency_contrast.png and doc/chirp_events.png with gnuplot.}
    exit 1
}
lassign $argv spec records
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed"
}

# Centre response at the three corners
set plots {}
foreach corner {tt slow fast} {
    set path [data_file [file join $spec center_ac $corner center_ac.dat] 2]
    lappend plots "'$path' using 1:(\$2/peak_$corner) with lines title '$corner'"
}
set peaks {}
foreach corner {tt slow fast} {
    append peaks "stats '[file join $spec center_ac $corner center_ac.dat]' using 2 nooutput name 'S_$corner'\n"
    append peaks "peak_$corner = S_${corner}_max\n"
}
gnuplot center_response "$peaks
set logscale x
set xrange \[1:100000\]
set grid
set xlabel 'photocurrent modulation frequency (Hz)'
set ylabel 'centre state vc, relative to its peak'
set title 'Centre response at 1 nA, channel with the extracted core (center\\_ac)'
plot [join $plots ", \\\n     "]"

# Step response at tt
# The step bench steps a 1 nA photocurrent by 30% at 12 ms.
set path [data_file [file join $spec step30 tt step_waves.dat] 8]
gnuplot step_response "
set terminal pngcairo size 640,560 font ',9'
set output '[file join $root doc step_response.png]'
set multiplot layout 4,1 title '30% step at 1 nA, tt, channel with the extracted core (step30)'
set xrange \[11:14\]
set lmargin 12
set grid
set ylabel 'photocurrent (nA)'
set yrange \[0.9:1.4\]
set ytics 0.1
plot '+' using 1:(\$1 < 12 ? 1.0 : 1.3) with lines notitle
set ylabel 'rectified (pA)'
set yrange \[-20:300\]
set ytics 100
plot '$path' using (\$1*1e3):(\$2*1e12) with lines notitle
set ylabel 'membrane view (pA)'
set yrange \[0:250\]
plot '$path' using (\$1*1e3):(\$4*1e6) with lines notitle
set ylabel 'spike, req (V)'
set yrange \[-0.2:2.2\]
set ytics 1
set xlabel 'time (ms)'
plot '$path' using (\$1*1e3):6 with lines title 'spike', '$path' using (\$1*1e3):(\$8+0.1) with lines title 'req'
unset multiplot"

# Latency against contrast, model
set path [data_file [file join $records latency_sweep.dat] 3]
gnuplot latency_contrast "
set grid
set xlabel 'contrast (%)'
set ylabel 'first-spike latency (ms)'
set yrange \[0:*\]
set title 'First-spike latency at 1 nA, tt (real-number model, not transistors)'
plot '$path' using 1:2 with linespoints title 'ON step', '$path' using 1:3 with linespoints title 'OFF step'"

# Events per cycle of a long chirp, model
set path [data_file [file join $records chirp_events.dat] 2]
gnuplot chirp_events "
set grid
set logscale x
set xlabel 'chirp frequency (Hz)'
set ylabel 'requests per cycle'
set yrange \[0:*\]
set title '20% chirp at 1 nA, 2 Hz to 2 kHz over 4 s, tt (real-number model, not transistors)'
plot '$path' using 1:2 with linespoints notitle"
