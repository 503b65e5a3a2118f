#!/usr/bin/env tclsh
# Block characterisation for the channel model

namespace eval characterise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable decks [file join $root model decks]

    variable names {
        pr_tau_1n hp_tau hp_gain hp_rest lp_gain lp_tau_c lp_tau_s lp_weight
        rect_gain rect_rest nrn_tau nrn_threshold nrn_refractory
    }

    # Plausible range of each parameter; a fit outside it fails the run
    variable ranges {
        pr_tau_1n      {1e-6 2e-3}
        hp_tau         {0.1e-3 10e-3}
        hp_gain        {0.5 6}
        hp_rest        {10e-12 2e-9}
        lp_gain        {0.5 20}
        lp_tau_c       {20e-6 5e-3}
        lp_tau_s       {50e-6 10e-3}
        lp_weight      {0.8 1.2}
        rect_gain      {0.5 2}
        rect_rest      {-20e-12 50e-12}
        nrn_tau        {10e-6 5e-3}
        nrn_threshold  {10e-12 500e-12}
        nrn_refractory {20e-6 5e-3}
    }

    # Stimuli, written into the decks so that the fits and the decks agree
    variable stimuli {
        highpass {iph 1e-9 contrast 0.3 ton 2e-3 toff 10e-3}
        lowpass_pair {ratio 1.69 ton 2e-3 toff 10e-3}
        neuron {
            rate1 20e-9 rate2 40e-9 tramp1 1e-3 tramp2 7.5e-3
            level1 120e-12 level2 170e-12 level3 240e-12 tstep 12e-3
        }
    }

    # Ramp and step windows of the neuron deck, as the deck shapes them
    variable ramp_spans {5e-3 2.5e-3}
    variable step_hold 1.2e-3
    variable step_pitch 2.5e-3

    variable slots 2
    variable running {}
    variable queue {}
    variable failures {}
    variable after_done {}
}

source [file join $characterise::root model fit.tcl]
source [file join $characterise::root scripts deck.tcl]

proc characterise::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Inline the project includes of a deck
# Includes by path from the project root are inlined with $ROOT filled in,
# as the sign-off tool does. Absolute includes, the corner's header and
# netlist among them, stay as they are.
proc characterise::inline {text} {
    variable root
    set out {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name] && [file pathtype $name] ne "absolute"} {
            lappend out "* from $name" [inline [deck::slurp [file join $root $name]]]
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# Write one deck into the work folder
# The header and netlist placeholders take the corner's files, and each
# override becomes a .param line ahead of the control section, where it
# replaces the deck's default.
proc characterise::write_deck {name folder header netlist {overrides {}}} {
    variable decks
    set text [deck::slurp [file join $decks $name.sp]]
    set text [string map [list {$SIGNOFF_HEADER} $header {$SIGNOFF_NETLIST} $netlist] $text]
    set text [inline $text]
    set lines {}
    foreach {key value} $overrides {
        lappend lines ".param $key=$value"
    }
    if {[llength $lines] > 0} {
        set at [string first "\n.control" $text]
        if {$at < 0} {
            error "deck $name has no control section"
        }
        set text "[string range $text 0 $at][join $lines \n][string range $text $at end]"
    }
    spit [file join $folder $name.sp] $text
}

# Run the queued decks, two at a time
proc characterise::launch {folder} {
    variable slots
    variable running
    variable queue
    while {[llength $running] < $slots && [llength $queue] > 0} {
        set queue [lassign $queue name]
        puts "characterise: running $name"
        set channel [open "|[list ngspice -b $name.sp] 2>@1" r]
        set log [open $name.log w]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list characterise::finished $folder $name $channel $log]
        lappend running $name
    }
    if {[llength $running] == 0} {
        set ::characterise::done 1
    }
}

proc characterise::finished {folder name channel log} {
    variable running
    variable failures
    variable after_done
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name: ngspice failed ($message), see [file join $folder $name.log]"
    } elseif {[catch {check_log [file join $folder $name.log]} message]} {
        lappend failures "$name: $message"
    } else {
        puts "characterise: $name done"
        if {[dict exists $after_done $name]} {
            if {[catch {uplevel #0 [dict get $after_done $name]} message]} {
                lappend failures "$name: $message"
            }
        }
    }
    set index [lsearch -exact $running $name]
    set running [lreplace $running $index $index]
    launch $folder
}

# A run that printed an error or stopped its analysis fails
proc characterise::check_log {path} {
    set text [deck::slurp $path]
    foreach pattern {
        {(?m)^\s*(Error|ERROR)\M}
        {simulation\(s\) aborted}
        {Transient op failed}
        {timestep too small}
    } {
        if {[regexp -- $pattern $text match]} {
            error "'$match' in $path"
        }
    }
}

# Take a stretch after a step on a uniform grid
proc characterise::segment {times values start span {step 10e-6}} {
    lassign [fit::window $times $values $start [expr {$start + $span}]] stretch_times stretch_values
    fit::resample $stretch_times $stretch_values $step
}

# Photoreceptor pole from its -3 dB frequency at 1 nA
proc characterise::fit_photoreceptor {folder} {
    lassign [fit::read_table [file join $folder photoreceptor.dat] 2] frequencies gains
    set corner [fit::corner_3db $frequencies $gains]
    return [dict create tau [expr {1.0 / (2.0 * acos(-1.0) * $corner)}] corner $corner]
}

# Highpass lag, time constant, contrast gain and resting output
# The model has no delay, so the rise of I_T into the low-pass pair's input
# (mirror poles and the pole of vt) is taken as a first-order lag, fitted from
# each step to the peak of its response, and joins the photoreceptor pole in
# front of the normalisation. tau_h and the gain are then fitted with that
# pole in place.
proc characterise::fit_highpass {folder pole} {
    variable stimuli
    set stimulus [dict get $stimuli highpass]
    dict with stimulus {}
    lassign [fit::read_table [file join $folder highpass.dat] 2] times currents

    set rest [fit::mean $times $currents [expr {$ton - 0.5e-3}] $ton]
    set early [fit::mean $times $currents [expr {$ton - 1.5e-3}] [expr {$ton - 1e-3}]]
    if {abs($early / $rest - 1.0) > 0.005} {
        error "I_T drifts from $early to $rest A before the first step"
    }

    set bright [expr {$iph * (1.0 + $contrast)}]
    set lags {}
    set segments {}
    foreach {start before after} [list $ton $iph $bright $toff $bright $iph] {
        set base [fit::mean $times $currents [expr {$start - 0.5e-3}] $start]
        lassign [segment $times $currents $start 1e-3] rise_times rise_values
        set peak 0
        set index 0
        foreach y $rise_values {
            if {abs($y - $base) > abs([lindex $rise_values $peak] - $base)} {
                set peak $index
            }
            incr index
        }
        if {$peak < 5} {
            error "no rise of I_T after the step at $start s"
        }
        set rise [fit::first_order [lrange $rise_times 0 $peak] [lrange $rise_values 0 $peak]]
        lappend lags [dict get $rise tau]

        lassign [segment $times $currents $start 4e-3] fit_times fit_values
        lappend segments [list [lrange $fit_times 1 end] [lrange $fit_values 1 end] $base $before $after]
    }
    set lag [expr {([lindex $lags 0] + [lindex $lags 1]) / 2.0}]
    set front [expr {$pole + $lag}]
    set result [fit::highpass $segments 0.1e-3 10e-3 $front]
    return [dict create rest $rest lag $lag front $front tau [dict get $result tau] \
        gain [dict get $result gain] rms [dict get $result rms]]
}

# Low-pass pair gain and weight at DC, time constants from its steps
proc characterise::fit_lowpass_pair {folder it} {
    variable stimuli
    set stimulus [dict get $stimuli lowpass_pair]
    dict with stimulus {}
    lassign [fit::read_table [file join $folder lowpass_pair.dat] 3] times iopl centre

    set centre_rest [fit::mean $times $centre [expr {$ton - 0.5e-3}] $ton]
    set iopl_rest [fit::mean $times $iopl [expr {$ton - 0.5e-3}] $ton]
    if {$centre_rest <= 0} {
        error "no centre current"
    }
    set early [fit::mean $times $centre [expr {$ton - 1.5e-3}] [expr {$ton - 1e-3}]]
    if {abs($early / $centre_rest - 1.0) > 0.005} {
        error "I_C drifts from $early to $centre_rest A before the first step"
    }
    set gain [expr {$centre_rest / $it}]
    set weight [expr {1.0 - $iopl_rest / $centre_rest}]

    set step [expr {$it * ($ratio - 1.0)}]
    set segments {}
    foreach {start sign} [list $ton 1.0 $toff -1.0] {
        set base [fit::mean $times $iopl [expr {$start - 0.5e-3}] $start]
        lassign [segment $times $iopl $start 3e-3] step_times step_values
        set changes {}
        foreach y $step_values {
            lappend changes [expr {$y - $base}]
        }
        lappend segments [list $step_times $changes [expr {$sign * $step}]]
    }
    set result [fit::bandpass $segments 20e-6 10e-3 $gain $weight]
    return [dict create gain $gain weight $weight centre $centre_rest offset $iopl_rest \
        tau_c [dict get $result tau_c] tau_s [dict get $result tau_s] rms [dict get $result rms]]
}

# Rectifier gain on either side and its current at zero input
proc characterise::fit_rectifier {folder} {
    lassign [fit::read_table [file join $folder rectifier.dat] 2] inputs outputs
    set slopes {}
    foreach {low high} {20e-12 300e-12 -300e-12 -20e-12} {
        set xs {}
        set ys {}
        foreach x $inputs y $outputs {
            if {$x >= $low - 1e-15 && $x <= $high + 1e-15} {
                lappend xs $x
                lappend ys $y
            }
        }
        if {[llength $xs] < 5} {
            error "too few rectifier points from $low to $high A"
        }
        lappend slopes [lindex [fit::line $xs $ys] 0]
    }
    lassign $slopes positive negative
    if {$positive <= 0 || $negative >= 0} {
        error "the rectifier does not rise with either sign of iopl (slopes $positive, $negative)"
    }

    # Interpolate at zero input
    set rest {}
    foreach x0 [lrange $inputs 0 end-1] x1 [lrange $inputs 1 end] y0 [lrange $outputs 0 end-1] y1 [lrange $outputs 1 end] {
        if {$x0 <= 0 && $x1 >= 0 && $x1 > $x0} {
            set rest [expr {$y0 + ($y1 - $y0) * (0.0 - $x0) / ($x1 - $x0)}]
            break
        }
    }
    if {$rest eq ""} {
        error "the rectifier sweep does not cross zero input"
    }
    return [dict create gain [expr {($positive - $negative) / 2.0}] positive $positive \
        negative [expr {-$negative}] rest $rest]
}

# Neuron threshold, time constant and refractory time
# The threshold is the input at the first spike of a ramp, extrapolated to a
# ramp of zero rate from two rates. The time constant comes from the first
# spikes after steps from zero, with that threshold held, so that it holds
# the lag of the rectifier waking from picoamperes as well as the membrane's.
# Inputs are in the model's units, the rectified current that the fitted
# rectifier gives for the iopl of the deck.
proc characterise::fit_neuron {folder rectifier} {
    variable stimuli
    variable ramp_spans
    variable step_hold
    variable step_pitch
    set stimulus [dict get $stimuli neuron]
    dict with stimulus {}
    set rect_gain [dict get $rectifier gain]
    set rect_rest [dict get $rectifier rest]
    lassign [fit::read_table [file join $folder neuron.dat] 4] times spike reset hold

    # Find the edges at half the supply
    set level 0.0
    foreach v $reset {
        set level [expr {max($level, $v)}]
    }
    set level [expr {$level / 2.0}]
    if {$level < 0.5} {
        error "reset never rises, so the controller did not load"
    }
    set spikes [fit::crossings $times $spike $level rising]
    set resets [fit::crossings $times $reset $level rising]
    set clears [fit::crossings $times $reset $level falling]
    set releases [fit::crossings $times $hold $level falling]

    # Refractory time from reset rising to the hold letting go
    # Only a reset that answers a spike counts. The start-up reset lets the
    # hold go a few nanoseconds after it clears, which would pass for a hold
    # of the neuron's own timer.
    set holds {}
    set previous -inf
    foreach rise $resets {
        set answered 0
        foreach edge $spikes {
            if {$edge > $previous && $edge < $rise} {
                set answered 1
                break
            }
        }
        set previous $rise
        if {!$answered} {
            continue
        }
        set release {}
        foreach edge $releases {
            if {$edge > $rise} {
                set release $edge
                break
            }
        }
        set clear {}
        foreach edge $clears {
            if {$edge > $rise} {
                set clear $edge
                break
            }
        }
        if {$release ne "" && $clear ne "" && $clear < $release} {
            lappend holds [expr {$release - $rise}]
        }
    }
    if {[llength $holds] < 2} {
        error "fewer than two spikes held by the neuron's own timer"
    }
    set refractory [expr {[tcl::mathop::+ {*}$holds] / [llength $holds]}]

    # Threshold and lag from the ramps
    set rates {}
    set crossings {}
    foreach rate [list $rate1 $rate2] start [list $tramp1 $tramp2] span $ramp_spans {
        set first [first_in $spikes $start [expr {$start + $span}]]
        lappend rates [expr {$rect_gain * $rate}]
        lappend crossings [expr {$rect_gain * $rate * ($first - $start) + $rect_rest}]
    }
    lassign [fit::line $rates $crossings] lag threshold
    if {$lag <= 0} {
        error "the faster ramp did not fire at a higher input"
    }

    # Time constant from the steps
    set currents {}
    set delays {}
    set index 0
    foreach amplitude [list $level1 $level2 $level3] {
        foreach sign {1 -1} {
            set start [expr {$tstep + $index * $step_pitch}]
            set first [first_in $spikes $start [expr {$start + $step_hold}]]
            lappend currents [expr {$rect_gain * $amplitude + $rect_rest}]
            lappend delays [expr {$first - $start}]
            incr index
        }
    }
    set starts [lrepeat [llength $currents] $rect_rest]
    set result [fit::membrane $currents $delays $starts $threshold]
    return [dict create tau [dict get $result tau] threshold $threshold lag $lag \
        refractory $refractory rms [dict get $result rms]]
}

# Queue the low-pass pair at the highpass's resting I_T
proc characterise::queue_lowpass_pair {folder header netlist} {
    variable stimuli
    variable queue
    variable it
    set ton [dict get $stimuli highpass ton]
    lassign [fit::read_table [file join $folder highpass.dat] 2] times currents
    set it [fit::mean $times $currents [expr {$ton - 0.5e-3}] $ton]
    write_deck lowpass_pair $folder $header $netlist \
        [concat [dict get $stimuli lowpass_pair] [list it $it]]
    lappend queue lowpass_pair
}

proc characterise::first_in {edges from to} {
    foreach edge $edges {
        if {$edge > $from && $edge <= $to} {
            return $edge
        }
    }
    error "no spike from $from to $to s"
}

# Check every parameter against its range
proc characterise::check {parameters} {
    variable names
    variable ranges
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$name was not fitted"
        }
        set value [dict get $parameters $name]
        lassign [dict get $ranges $name] low high
        if {![string is double -strict $value] || $value < $low || $value > $high} {
            error "$name = $value is outside $low to $high"
        }
    }
    if {[dict get $parameters lp_tau_s] <= [dict get $parameters lp_tau_c]} {
        error "the surround is not slower than the centre"
    }
}

# Write the parameter file
proc characterise::write_parameters {path parameters comments} {
    variable names
    set lines [list "# Ovaret channel model parameters, fitted by model/characterise.tcl"]
    foreach key {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {[info exists ::env($key)]} {
            lappend lines "# [string tolower [string range $key 8 end]] $::env($key)"
        }
    }
    foreach name $names {
        set line [format "%-15s %.6g" $name [dict get $parameters $name]]
        if {[dict exists $comments $name]} {
            append line "  # [dict get $comments $name]"
        }
        lappend lines $line
    }
    spit $path "[join $lines \n]\n"
}

# Read a parameter file back, as the model reads it
proc characterise::read_parameters {path} {
    variable names
    set parameters {}
    set number 0
    foreach line [split [deck::slurp $path] \n] {
        incr number
        set text [string trim [lindex [split $line #] 0]]
        if {$text eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $text -> name value] || ![string is double -strict $value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {$name ni $names} {
            error "$path:$number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "$path:$number: $name given twice"
        }
        dict set parameters $name $value
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$path: $name is missing"
        }
    }
    return $parameters
}

proc characterise::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc characterise::main {arguments} {
    variable stimuli
    variable queue
    variable failures
    variable after_done

    # Read the command line and the corner
    set folder ""
    if {[lindex $arguments 0] eq "-dir"} {
        set folder [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        error "usage: tclsh model/characterise.tcl ?-dir FOLDER? OUTFILE"
    }
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "neither SIGNOFF_DIR nor -dir names a folder to work in"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    set folder [file normalize $folder]

    # A relative OUTFILE lands in the working folder
    set outfile [file normalize [file join $folder [lindex $arguments 0]]]
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($key)] || ![file readable $::env($key)]} {
            error "$key does not name a readable file"
        }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    # Write the decks
    file mkdir $folder
    spit [file join $folder .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"
        "set ngbehavior=hsa" "set wr_singlescale" ""} \n]
    foreach name {neuron highpass photoreceptor rectifier} {
        set overrides {}
        if {[dict exists $stimuli $name]} {
            set overrides [dict get $stimuli $name]
        }
        write_deck $name $folder $header $netlist $overrides
        file delete [file join $folder $name.dat]
    }
    file delete [file join $folder lowpass_pair.dat]

    # Run them; the low-pass pair starts from the highpass's I_T
    cd $folder
    dict set after_done highpass [list characterise::queue_lowpass_pair $folder $header $netlist]
    set queue {neuron highpass photoreceptor rectifier}
    set ::characterise::done 0
    launch $folder
    vwait ::characterise::done
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }

    # Fit each block
    variable it
    set photoreceptor [fit_photoreceptor $folder]
    set highpass [fit_highpass $folder [dict get $photoreceptor tau]]
    set lowpass [fit_lowpass_pair $folder $it]
    set rectifier [fit_rectifier $folder]
    set neuron [fit_neuron $folder $rectifier]

    set parameters [dict create \
        pr_tau_1n [dict get $highpass front] \
        hp_tau [dict get $highpass tau] \
        hp_gain [dict get $highpass gain] \
        hp_rest [dict get $highpass rest] \
        lp_gain [dict get $lowpass gain] \
        lp_tau_c [dict get $lowpass tau_c] \
        lp_tau_s [dict get $lowpass tau_s] \
        lp_weight [dict get $lowpass weight] \
        rect_gain [dict get $rectifier gain] \
        rect_rest [dict get $rectifier rest] \
        nrn_tau [dict get $neuron tau] \
        nrn_threshold [dict get $neuron threshold] \
        nrn_refractory [dict get $neuron refractory]]

    # Print the figures
    figure photoreceptor_tau_us [expr {1e6 * [dict get $photoreceptor tau]}]
    figure highpass_lag_us [expr {1e6 * [dict get $highpass lag]}]
    figure pr_tau_1n_us [expr {1e6 * [dict get $parameters pr_tau_1n]}]
    figure hp_tau_ms [expr {1e3 * [dict get $parameters hp_tau]}]
    figure hp_gain [dict get $parameters hp_gain]
    figure hp_rest_pa [expr {1e12 * [dict get $parameters hp_rest]}]
    figure lp_gain [dict get $parameters lp_gain]
    figure lp_tau_c_ms [expr {1e3 * [dict get $parameters lp_tau_c]}]
    figure lp_tau_s_ms [expr {1e3 * [dict get $parameters lp_tau_s]}]
    figure lp_weight [dict get $parameters lp_weight]
    figure rect_gain [dict get $parameters rect_gain]
    figure rect_gain_positive [dict get $rectifier positive]
    figure rect_gain_negative [dict get $rectifier negative]
    figure rect_rest_pa [expr {1e12 * [dict get $parameters rect_rest]}]
    figure nrn_tau_ms [expr {1e3 * [dict get $parameters nrn_tau]}]
    figure nrn_threshold_pa [expr {1e12 * [dict get $parameters nrn_threshold]}]
    figure nrn_ramp_lag_ms [expr {1e3 * [dict get $neuron lag]}]
    figure nrn_refractory_ms [expr {1e3 * [dict get $parameters nrn_refractory]}]

    # Check and write the parameter file
    check $parameters
    write_parameters $outfile $parameters [dict create \
        pr_tau_1n "photoreceptor pole [format %.3g [dict get $photoreceptor tau]] s plus highpass lag [format %.3g [dict get $highpass lag]] s" \
        hp_rest "I_T into the low-pass pair at 1 nA" \
        lp_gain "I_C / I_T at DC" \
        lp_weight "1 - iopl / I_C at DC" \
        rect_rest "irect at zero iopl" \
        nrn_tau "membrane with the rectifier's lag from zero input" \
        nrn_threshold "ramp input at the first spike, at zero rate" \
        nrn_refractory "reset rising to the neuron's hold letting go"]
    read_parameters $outfile
    puts "characterise: wrote $outfile"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
    exit 0
}
