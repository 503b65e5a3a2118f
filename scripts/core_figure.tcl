# Drawn core figure

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts deck.tcl]

namespace eval figure {
    # Layers drawn, bottom first, with their colours
    variable layers {
        NWELL  "#c8c8c8"
        DIFF   "#2ca02c"
        POLY   "#d62728"
        LI     "#9467bd"
        MET1   "#1f77b4"
        MET2   "#ff7f0e"
        MET3   "#8c564b"
        CAPM   "#17becf"
        MET4   "#7f7f7f"
    }
}

proc figure::fail {message} {
    puts stderr "core figure: $message"
    exit 1
}

# Flatten the core in Magic and write it as CIF
proc figure::write_cif {gds cif} {
    global root env
    set script [file join [file dirname $cif] flatten.tcl]
    set channel [open $script w]
    puts $channel "source \$env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc"
    puts $channel "gds read [list $gds]"
    puts $channel "load core"
    puts $channel "flatten core_flat"
    puts $channel "load core_flat"
    # Magic adds .cif to the name it is given
    puts $channel "cif write [list [file rootname $cif]]"
    puts $channel "quit -noprompt"
    close $channel
    file delete $cif
    set log [file join [file dirname $cif] magic.log]
    if {[catch {exec magic -dnull -noconsole $script < /dev/null > $log 2>@1} message]} {
        fail "Magic failed: $message (log in $log)"
    }
    if {![file exists $cif]} {
        fail "Magic wrote no $cif (log in $log)"
    }
}

# Read the boxes of a flat CIF file
# Returns a dictionary of layer -> list of {x y width height} in um.
proc figure::read_boxes {cif} {
    set text [deck::slurp $cif]
    if {![regexp {DS \d+ (\d+) (\d+);} $text -> a b]} {
        fail "$cif has no symbol definition"
    }
    # CIF units are 0.01 um, scaled by a / b
    set scale [expr {0.01 * $a / double($b)}]
    set boxes [dict create]
    set layer ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^L (\S+);$} $line -> layer]} {
            continue
        }
        if {[string match "B *" $line]} {
            if {![regexp {^B (\d+) (\d+) (-?\d+) (-?\d+);$} $line -> w h cx cy]} {
                fail "$cif: unparsed box '$line'"
            }
            dict lappend boxes $layer [list [expr {$cx * $scale}] [expr {$cy * $scale}] \
                [expr {$w * $scale}] [expr {$h * $scale}]]
        } elseif {[regexp {^(P|W|R) } $line]} {
            fail "$cif: the flat core holds a shape other than a box: '$line'"
        }
    }
    return $boxes
}

proc figure::plot {boxes dir png} {
    variable layers
    set plots {}
    set xs {}
    set ys {}
    foreach {layer colour} $layers {
        if {![dict exists $boxes $layer]} {
            fail "the core has no $layer"
        }
        set path [file join $dir [string tolower $layer].dat]
        set channel [open $path w]
        foreach box [dict get $boxes $layer] {
            lassign $box x y w h
            puts $channel [format "%.3f %.3f %.3f %.3f" $x $y [expr {$w / 2}] [expr {$h / 2}]]
            lappend xs [expr {$x - $w / 2}] [expr {$x + $w / 2}]
            lappend ys [expr {$y - $h / 2}] [expr {$y + $h / 2}]
        }
        close $channel
        lappend plots "'$path' using 1:2:3:4 with boxxyerror fs transparent solid 0.35 noborder lc rgb '$colour' title '[string tolower $layer]'"
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    set width [expr {[lindex $xs end] - [lindex $xs 0]}]
    set height [expr {[lindex $ys end] - [lindex $ys 0]}]
    set script [file join $dir core_layout.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 560,1000 font ',9'"
    puts $channel "set output '$png'"
    puts $channel "set size ratio -1"
    puts $channel "set xrange \[[lindex $xs 0]:[lindex $xs end]\]"
    puts $channel "set yrange \[[lindex $ys 0]:[lindex $ys end]\]"
    puts $channel "set xlabel 'x (um)'"
    puts $channel "set ylabel 'y (um)'"
    puts $channel "set key outside right top"
    puts $channel [format "set title 'Drawn core, %.1f x %.1f um: highpass above lowpass\\_pair'" $width $height]
    puts $channel "plot [join $plots ", \\\n     "]"
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot failed: $message"
    }
    puts [format "core figure: %.1f x %.1f um, wrote %s" $width $height $png]
}

if {[llength $argv] > 2} {
    puts stderr {usage: tclsh scripts/core_figure.tcl ?GDS? ?PNG?

Flattens the core from its GDS in Magic, writes it as CIF, reads the boxes
of the layers that tell the structure apart and plots them with gnuplot.
Defaults: build/layout/core.gds and doc/core_layout.png. The CIF and the
plot's data are left in build/figure/.}
    exit 1
}
set gds [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build layout core.gds]}]
set png [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root doc core_layout.png]}]
if {![file readable $gds]} {
    figure::fail "cannot read $gds"
}
foreach tool {magic gnuplot} {
    if {[auto_execok $tool] eq ""} {
        figure::fail "$tool is not installed"
    }
}
set dir [file join $root build figure]
file mkdir $dir
set cif [file join $dir core_flat.cif]
figure::write_cif [file normalize $gds] $cif
figure::plot [figure::read_boxes $cif] $dir [file normalize $png]
