# Block response fits

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts deck.tcl]

namespace eval fit {
    variable golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
}

# Read an ngspice wrdata table
# Every line must hold the same number of finite numbers, and the first
# column must not run backwards. Blank lines are skipped. Returns one list
# per column.
proc fit::read_table {path {columns 0}} {
    set text [deck::slurp $path]
    set table {}
    set number 0
    set rows 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$columns == 0} {
            set columns [llength $fields]
        }
        if {[llength $fields] != $columns} {
            error "$path:$number: expected $columns numbers, found '$line'"
        }
        foreach field $fields {
            deck::number $field $path:$number
        }
        if {$rows > 0 && [lindex $fields 0] < [lindex $table 0 end]} {
            error "$path:$number: first column runs backwards at [lindex $fields 0]"
        }
        if {$rows == 0} {
            foreach field $fields {
                lappend table [list [expr {double($field)}]]
            }
        } else {
            set index 0
            foreach field $fields {
                lset table $index end+1 [expr {double($field)}]
                incr index
            }
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path: holds $rows rows, too few to fit"
    }
    return $table
}

# Cut a stretch of samples, times taken from its start
proc fit::window {times values from to} {
    set cut_times {}
    set cut_values {}
    foreach t $times y $values {
        if {$t >= $from && $t <= $to} {
            lappend cut_times [expr {$t - $from}]
            lappend cut_values $y
        }
    }
    if {[llength $cut_times] < 2} {
        error "fewer than two samples from $from to $to s"
    }
    return [list $cut_times $cut_values]
}

# Resample onto a uniform grid by linear interpolation
proc fit::resample {times values step} {
    set start [lindex $times 0]
    set stop [lindex $times end]
    set count [expr {int(floor(($stop - $start) / $step + 1e-9))}]
    set grid_times {}
    set grid_values {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$start + $k * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set y0 [lindex $values $index]
        set y1 [lindex $values $index+1]
        if {$t1 > $t0} {
            set y [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        } else {
            set y $y1
        }
        lappend grid_times $t
        lappend grid_values $y
    }
    return [list $grid_times $grid_values]
}

# Average over a stretch of time
proc fit::mean {times values from to} {
    set sum 0.0
    set count 0
    foreach t $times y $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $y}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples from $from to $to s"
    }
    return [expr {$sum / $count}]
}

# Every crossing of a level in one direction
proc fit::crossings {times values level direction} {
    if {$direction ni {rising falling}} {
        error "direction must be rising or falling, not '$direction'"
    }
    set found {}
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] y1 [lrange $values 1 end] {
        if {($direction eq "rising" && $y0 < $level && $y1 >= $level)
                || ($direction eq "falling" && $y0 > $level && $y1 <= $level)} {
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
        }
        set t0 $t1
        set y0 $y1
    }
    return $found
}

# First crossing of a level after a given time
proc fit::crossing {times values level direction {after -inf}} {
    foreach t [crossings $times $values $level $direction] {
        if {$t > $after} {
            return $t
        }
    }
    error "no $direction crossing of $level after $after"
}

# Frequency where a magnitude falls 3 dB below its first point
proc fit::corner_3db {frequencies magnitudes} {
    set reference [lindex $magnitudes 0]
    if {$reference <= 0} {
        error "magnitude $reference at [lindex $frequencies 0] Hz is not positive"
    }
    set level [expr {$reference / sqrt(2.0)}]
    set f0 [lindex $frequencies 0]
    set m0 $reference
    foreach f1 [lrange $frequencies 1 end] m1 [lrange $magnitudes 1 end] {
        if {$m1 <= 0 || $f1 <= 0 || $f0 <= 0} {
            error "magnitude or frequency not positive near $f1 Hz"
        }
        if {$m1 < $level} {
            set fraction [expr {log($m0 / $level) / log($m0 / $m1)}]
            return [expr {$f0 * exp($fraction * log($f1 / $f0))}]
        }
        set f0 $f1
        set m0 $m1
    }
    error "the magnitude does not fall 3 dB by [lindex $frequencies end] Hz"
}

# Straight line through points by least squares
proc fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points, found $n"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} {
        error "all points share one abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Minimise a function of one variable on a logarithmic range
# A coarse grid finds the best cell, golden sections refine it. A minimum on
# either end of the range is an error, because the true one lies outside.
proc fit::minimise {function low high {points 40} {tolerance 1e-4}} {
    variable golden
    set ratio [expr {pow(double($high) / $low, 1.0 / ($points - 1))}]
    set best_cost inf
    set best 0
    for {set k 0} {$k < $points} {incr k} {
        set x [expr {$low * pow($ratio, $k)}]
        set cost [{*}$function $x]
        if {$cost < $best_cost} {
            set best_cost $cost
            set best $k
        }
    }
    if {$best == 0 || $best == $points - 1} {
        error "minimum at the edge of $low to $high"
    }

    set a [expr {log($low) + ($best - 1) * log($ratio)}]
    set b [expr {log($low) + ($best + 1) * log($ratio)}]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [{*}$function [expr {exp($c)}]]
    set fd [{*}$function [expr {exp($d)}]]
    while {$b - $a > $tolerance} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [{*}$function [expr {exp($c)}]]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [{*}$function [expr {exp($d)}]]
        }
    }
    return [expr {exp(($a + $b) / 2.0)}]
}

# Least-squares amplitudes of basis columns
# Solves the normal equations of one or two columns. Returns the amplitudes
# and the residual sum of squares.
proc fit::amplitudes {columns ys} {
    if {[llength $columns] == 1} {
        set saa 0.0
        set say 0.0
        set syy 0.0
        foreach a [lindex $columns 0] y $ys {
            set saa [expr {$saa + $a * $a}]
            set say [expr {$say + $a * $y}]
            set syy [expr {$syy + $y * $y}]
        }
        if {$saa <= 0} {
            return [list {0.0} $syy]
        }
        set p [expr {$say / $saa}]
        return [list [list $p] [expr {max(0.0, $syy - $p * $say)}]]
    }
    lassign $columns first second
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set say 0.0
    set sby 0.0
    set syy 0.0
    foreach a $first b $second y $ys {
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set say [expr {$say + $a * $y}]
        set sby [expr {$sby + $b * $y}]
        set syy [expr {$syy + $y * $y}]
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    if {$determinant <= 1e-12 * $saa * $sbb} {
        return [list {0.0 0.0} $syy]
    }
    set p [expr {($say * $sbb - $sby * $sab) / $determinant}]
    set q [expr {($sby * $saa - $say * $sab) / $determinant}]
    return [list [list $p $q] [expr {max(0.0, $syy - $p * $say - $q * $sby)}]]
}

# Time constant and amplitude of a first-order step response
# Fits y = final - amplitude exp(-t / tau) to samples whose times start at the
# step. Returns a dict of tau, amplitude, final and the rms residual.
proc fit::first_order {times values} {
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        error "the samples span no time"
    }
    set cost [list apply {{times values tau} {
        set ones {}
        set decay {}
        foreach t $times {
            lappend ones 1.0
            lappend decay [expr {exp(-$t / $tau)}]
        }
        lindex [fit::amplitudes [list $ones $decay] $values] 1
    }} $times $values]
    set tau [minimise $cost [expr {$span / 1000.0}] [expr {$span * 3.0}] 60]

    set ones {}
    set decay {}
    foreach t $times {
        lappend ones 1.0
        lappend decay [expr {exp(-$t / $tau)}]
    }
    lassign [amplitudes [list $ones $decay] $values] coefficients residual
    lassign $coefficients final scale
    if {$scale == 0.0} {
        error "the samples hold no step"
    }
    return [dict create tau $tau amplitude [expr {-$scale}] final $final \
        rms [expr {sqrt($residual / [llength $times])}]]
}


# Time constant and contrast gain of the normalised highpass
# Each segment holds times from a light step, the output current I_T, its
# resting value and the light before and after the step. The model is
# p = LP(light, pole * 1 nA / p), h = LP(p, tau_h), I_T = rest (p / h) ** gain,
# so log(I_T / rest) is linear in the gain for every tau_h. The filters are
# advanced with exact exponential updates between the sample times, as the
# model does on its own time step.
proc fit::light_path {times before after pole} {
    set path {}
    set p $before
    set last 0.0
    foreach t $times {
        if {$pole > 0} {
            set p [expr {$after + ($p - $after) * exp(-($t - $last) * $p / ($pole * 1e-9))}]
        } else {
            set p $after
        }
        lappend path $p
        set last $t
    }
    return $path
}

proc fit::highpass_basis {paths tau} {
    set column {}
    set targets {}
    foreach path $paths {
        lassign $path times values rest before light
        set h $before
        set last 0.0
        foreach t $times y $values p $light {
            set h [expr {$p + ($h - $p) * exp(-($t - $last) / $tau)}]
            set last $t
            lappend column [expr {log($p / $h)}]
            lappend targets [expr {log($y / $rest)}]
        }
    }
    amplitudes [list $column] $targets
}

proc fit::highpass {segments low high {pole 0.0}} {
    set paths {}
    set count 0
    foreach segment $segments {
        lassign $segment times values rest before after
        if {$rest <= 0 || $before <= 0 || $after <= 0 || $before == $after} {
            error "resting current $rest or light $before to $after out of range"
        }
        foreach y $values {
            if {$y <= 0} {
                error "output current $y is not positive"
            }
        }
        lappend paths [list $times $values $rest $before [light_path $times $before $after $pole]]
        incr count [llength $times]
    }
    set tau [minimise [list apply {{paths tau} {
        lindex [fit::highpass_basis $paths $tau] 1
    }} $paths] $low $high]
    lassign [highpass_basis $paths $tau] coefficients residual
    return [dict create tau $tau gain [lindex $coefficients 0] rms [expr {sqrt($residual / $count)}]]
}

# Centre and surround of the low-pass pair after a step of its input
# For a step s of I_T the model gives
# iopl = G s [(1 - exp(-t / tau_c)) - w (1 - (tau_c exp(-t / tau_c) - tau_s exp(-t / tau_s)) / (tau_c - tau_s))]
# Each segment holds times from the step, the change of iopl and s. The
# surround follows the centre, so tau_s is kept above tau_c; with w = 1 the
# shape is otherwise the same with the two swapped. A gain or weight that is
# given is held, the others are solved by least squares. A grid over both
# time constants finds the best cell and a shrinking pattern search refines it.
proc fit::bandpass_shape {t tau_c tau_s} {
    set centre [expr {1.0 - exp(-$t / $tau_c)}]
    set surround [expr {1.0 - ($tau_c * exp(-$t / $tau_c) - $tau_s * exp(-$t / $tau_s)) / ($tau_c - $tau_s)}]
    return [list $centre $surround]
}

proc fit::bandpass_cost {segments gain weight tau_c tau_s} {
    if {$tau_s <= $tau_c * (1.0 + 1e-6)} {
        return [list {} inf]
    }
    set first {}
    set second {}
    set targets {}
    set residual 0.0
    foreach segment $segments {
        lassign $segment times values step
        foreach t $times y $values {
            lassign [bandpass_shape $t $tau_c $tau_s] centre surround
            if {$gain ne "" && $weight ne ""} {
                set residual [expr {$residual + pow($y - $gain * $step * ($centre - $weight * $surround), 2)}]
            } elseif {$weight ne ""} {
                lappend first [expr {$step * ($centre - $weight * $surround)}]
            } else {
                lappend first [expr {$step * $centre}]
                lappend second [expr {$step * $surround}]
            }
            lappend targets $y
        }
    }
    if {$gain ne "" && $weight ne ""} {
        return [list [list $gain [expr {-$gain * $weight}]] $residual]
    }
    if {$weight ne ""} {
        lassign [amplitudes [list $first] $targets] coefficients residual
        set solved [lindex $coefficients 0]
        return [list [list $solved [expr {-$solved * $weight}]] $residual]
    }
    return [amplitudes [list $first $second] $targets]
}

proc fit::bandpass {segments low high {gain ""} {weight ""}} {
    if {$gain ne "" && $weight eq ""} {
        error "a held gain needs a held weight"
    }
    set points 24
    set ratio [expr {pow(double($high) / $low, 1.0 / ($points - 1))}]
    set best_cost inf
    for {set i 0} {$i < $points - 1} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $points} {incr j} {
            set cost [lindex [bandpass_cost $segments $gain $weight \
                [expr {$low * pow($ratio, $i)}] [expr {$low * pow($ratio, $j)}]] 1]
            if {$cost < $best_cost} {
                set best_cost $cost
                set best [list $i $j]
            }
        }
    }
    if {![info exists best]} {
        error "no time constants from $low to $high s fit the samples"
    }
    lassign $best i j
    if {$i == 0 || $j == $points - 1} {
        error "time constants at the edge of $low to $high s"
    }

    # Refine in log steps that halve whenever no neighbour is better
    set x [expr {log($low) + $i * log($ratio)}]
    set y [expr {log($low) + $j * log($ratio)}]
    set step [expr {log($ratio)}]
    while {$step > 1e-4} {
        set moved 0
        foreach {dx dy} {1 0 -1 0 0 1 0 -1 1 1 -1 -1} {
            set cost [lindex [bandpass_cost $segments $gain $weight \
                [expr {exp($x + $dx * $step)}] [expr {exp($y + $dy * $step)}]] 1]
            if {$cost < $best_cost} {
                set best_cost $cost
                set x [expr {$x + $dx * $step}]
                set y [expr {$y + $dy * $step}]
                set moved 1
                break
            }
        }
        if {!$moved} {
            set step [expr {$step / 2.0}]
        }
    }

    set tau_c [expr {exp($x)}]
    set tau_s [expr {exp($y)}]
    lassign [bandpass_cost $segments $gain $weight $tau_c $tau_s] coefficients residual
    lassign $coefficients centre surround
    if {$centre == 0.0} {
        error "the samples hold no centre response"
    }
    set count 0
    foreach segment $segments {
        incr count [llength [lindex $segment 0]]
    }
    return [dict create gain $centre tau_c $tau_c tau_s $tau_s weight [expr {-$surround / $centre}] \
        rms [expr {sqrt($residual / $count)}]]
}

# Membrane time constant and threshold from first-spike times
# A membrane that starts at m0 under a constant input I reaches the threshold
# after t = tau ln((I - m0) / (I - thr)), which is -tau ln(1 - thr / I) from
# zero. For a threshold tau is solved by least squares. A threshold that is
# not given is searched between the highest start and the lowest input.
proc fit::membrane_basis {currents times starts threshold} {
    set logs {}
    foreach current $currents start $starts {
        lappend logs [expr {log(($current - $start) / ($current - $threshold))}]
    }
    amplitudes [list $logs] $times
}

proc fit::membrane {currents times {starts {}} {threshold ""}} {
    if {[llength $currents] < 2 || [llength $currents] != [llength $times]} {
        error "two or more currents with one time each are needed"
    }
    if {$starts eq ""} {
        set starts [lrepeat [llength $currents] 0.0]
    }
    set lowest inf
    set highest_start -inf
    foreach current $currents time $times start $starts {
        if {$time <= 0} {
            error "first-spike time $time is not positive"
        }
        if {$current <= $start} {
            error "input $current does not exceed its start $start"
        }
        set lowest [expr {min($lowest, $current)}]
        set highest_start [expr {max($highest_start, $start)}]
    }

    if {$threshold eq ""} {
        set low [expr {$highest_start + 1e-6 * ($lowest - $highest_start)}]
        set high [expr {$lowest - 1e-6 * ($lowest - $highest_start)}]
        set cost [list apply {{currents times starts low high fraction} {
            lindex [fit::membrane_basis $currents $times $starts [expr {$low + ($high - $low) * $fraction}]] 1
        }} $currents $times $starts $low $high]
        set fraction [minimise $cost 1e-4 1.0 80]
        set threshold [expr {$low + ($high - $low) * $fraction}]
    } elseif {$threshold <= $highest_start || $threshold >= $lowest} {
        error "threshold $threshold is not between the starts and the inputs"
    }
    lassign [membrane_basis $currents $times $starts $threshold] coefficients residual
    set tau [lindex $coefficients 0]
    if {$tau <= 0} {
        error "the first-spike times give no positive time constant"
    }
    return [dict create tau $tau threshold $threshold \
        rms [expr {sqrt($residual / [llength $times])}]]
}
