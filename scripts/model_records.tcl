# Model records too long for CI

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]

namespace eval records {
    variable mean 1e-9
    variable start 3e-3
    variable window 4e-3
    variable edge 10e-6
    variable usage {usage: tclsh scripts/model_records.tcl PARAMS OUTDIR

Runs the real-number model with the parameters in PARAMS (a file that the
model bench fitted at one corner) on a contrast sweep of first-spike latency
and on a long chirp, and writes latency_sweep.dat and chirp_events.dat into
OUTDIR. Every figure written is the model's, not the transistors'.}
}

# Write a stimulus file from a flat list of time and current
proc records::write_stimulus {path points} {
    set channel [open $path w]
    puts $channel "# time_s iph_A"
    foreach {time value} $points {
        puts $channel [format "%.9g %.6g" $time $value]
    }
    close $channel
}

# First-spike latency of one step
proc records::latency {params dir contrast} {
    variable mean
    variable start
    variable window
    variable edge
    set after [expr {$mean * (1.0 + $contrast)}]
    file mkdir $dir
    set path [file join $dir step.pwl]
    write_stimulus $path [list 0 $mean $start $mean [expr {$start + $edge}] $after [expr {$start + $window}] $after]
    set edges [model::simulate $params $path [file join $dir run]]
    foreach time $edges {
        if {$time > $start} {
            return [expr {$time - $start}]
        }
    }
    error [format "no request for a %+.0f%% step" [expr {100 * $contrast}]]
}

# Log chirp of 20% contrast from f0 to f1 over a duration
# The phase of a log chirp is 2 pi f0 T / ln(f1 / f0) (exp(t ln(f1 / f0) / T) - 1).
proc records::chirp_points {f0 f1 duration settle} {
    variable mean
    set pi [expr {acos(-1.0)}]
    set rate [expr {log($f1 / $f0) / $duration}]
    set points [list 0 $mean]
    set t 0.0
    while {$t < $duration} {
        set frequency [expr {$f0 * exp($rate * $t)}]
        set phase [expr {2 * $pi * $f0 / $rate * (exp($rate * $t) - 1)}]
        lappend points [expr {$settle + $t}] [expr {$mean * (1.0 + 0.2 * sin($phase))}]
        set t [expr {$t + 1.0 / (20.0 * $frequency)}]
    }
    return $points
}

proc records::main {params out} {
    file mkdir $out

    # Sweep the contrast
    puts "model records: latency from 20% to 40% contrast, ON and OFF"
    set channel [open [file join $out latency_sweep.dat] w]
    puts $channel "# contrast_pct latency_on_ms latency_off_ms (model)"
    for {set k 0} {$k <= 10} {incr k} {
        set contrast [expr {0.2 + 0.02 * $k}]
        set on [latency $params [file join $out sweep] $contrast]
        set off [latency $params [file join $out sweep] [expr {-$contrast}]]
        puts $channel [format "%.0f %.4f %.4f" [expr {100 * $contrast}] [expr {$on * 1e3}] [expr {$off * 1e3}]]
        puts [format "  %2.0f%%: ON %.3f ms, OFF %.3f ms" [expr {100 * $contrast}] [expr {$on * 1e3}] [expr {$off * 1e3}]]
        flush stdout
    }
    close $channel

    # Run the chirp
    # Events are counted in third-octave bins of the chirp's frequency and given
    # per cycle of the light.
    set f0 2.0
    set f1 2000.0
    set duration 4.0
    set settle 5e-3
    puts "model records: 20% chirp, $f0 Hz to $f1 Hz over $duration s"
    flush stdout
    file mkdir [file join $out chirp]
    set path [file join $out chirp.pwl]
    write_stimulus $path [chirp_points $f0 $f1 $duration $settle]
    set edges [model::simulate $params $path [file join $out chirp]]
    set rate [expr {log($f1 / $f0) / $duration}]
    set bins [expr {int(ceil(3 * log($f1 / $f0) / log(2)))}]
    set channel [open [file join $out chirp_events.dat] w]
    puts $channel "# frequency_hz events_per_cycle (model, 20% contrast)"
    for {set b 0} {$b < $bins} {incr b} {
        set low [expr {$f0 * pow(2, $b / 3.0)}]
        set high [expr {min($f1, $f0 * pow(2, ($b + 1) / 3.0))}]
        set from [expr {$settle + log($low / $f0) / $rate}]
        set to [expr {$settle + log($high / $f0) / $rate}]
        set count 0
        foreach time $edges {
            if {$time >= $from && $time < $to} {
                incr count
            }
        }
        set cycles [expr {($high - $low) / $rate}]
        puts $channel [format "%.4g %.4f" [expr {sqrt($low * $high)}] [expr {$count / $cycles}]]
    }
    close $channel
    puts "model records: [llength $edges] requests in the chirp; data in $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr $records::usage
        exit 1
    }
    if {[catch {records::main {*}$argv} message]} {
        puts stderr "model records: $message"
        exit 1
    }
}
