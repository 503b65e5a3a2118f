# Ovaret filter core layout

source $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set root [pwd]
set out $root/build/layout
file mkdir $out
drc off

# Wiring pitches (um)
set track_pitch 0.7
set trunk_pitch 0.8
set grid 0.005

proc um {value} {
    return [format %.3fum [expr {round($value / $::grid) * $::grid}]]
}

proc snapped {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Bounding box of one layer in the edit cell
proc extent {layer} {
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# Generated device cells, measured once
# The generators draw at the current units, so each cell is made with the
# rc file's lambda snap and measured in microns afterwards.
proc device_cell {model w l} {
    set key $model/$w/$l
    if {[info exists ::cells($key)]} {
        return $::cells($key)
    }
    units default
    snap lambda
    if {$model eq "mim"} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    } else {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
    }
    units microns
    snap internal
    pushstack $name
    if {$model eq "mim"} {
        set body [extent mimcap]
        set pad {}
    } else {
        set body [extent [expr {$model eq "pfet_01v8" ? "pdiff" : "ndiff"}]]
        set pad [extent pc]
    }
    popstack
    set ::cells($key) [list $name $body $pad]
    return $::cells($key)
}

# Transistor with its diffusion centred on y and its drain contact on x
# Returns the x of the source contact, which the next device in a strip shares.
proc mos {model w l x y} {
    lassign [device_cell $model $w $l] name body pad
    lassign $body x0 y0 x1 y1
    set contact [expr {$x0 + 0.145}]
    set centre [expr {($y0 + $y1) / 2.0}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [um [expr {$x - $contact}]] [um [expr {$y - $centre}]]
    set pady [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0 - $centre + $y}]
    return [list [expr {$x + $l + 0.29}] [expr {$x + $l / 2.0 + 0.145}] $pady]
}

# Row of devices sharing diffusion contacts
# The spec alternates nets and gates: {d gate L s gate L d ...}.
proc strip {row model w x spec} {
    set y [dict get $::rows($row) yc]
    set net [lindex $spec 0]
    lappend ::points($row) [list sd $x $net]
    foreach {gate l next} [lrange $spec 1 end] {
        lassign [mos $model $w $l $x $y] x gatex pady
        lappend ::points($row) [list gate $gatex $gate $pady] [list sd $x $next]
    }
    set edge [expr {$x + 0.145}]
    dict set ::rows($row) xmax [expr {max([dict get $::rows($row) xmax], $edge)}]
    dict lappend ::rows($row) wells [list $model $w $x]
    return [expr {$edge + 0.28 + 0.145}]
}

# Row frame: tracks under the gates and over the diffusions
# Track lists run from the devices outwards; the last top track is the
# row's rail, which carries the well or substrate tap. Nets listed as inner
# are diffusions shared inside a strip and get no riser.
proc row {name x0 ybase w bottom top {inner {}}} {
    set pitch $::track_pitch
    set yc [expr {$ybase + $pitch * ([llength $bottom] - 1) + 0.95 + $w / 2.0}]
    set tracks {}
    set k 0
    foreach net $bottom {
        lappend tracks [list $net [snapped [expr {$yc - $w / 2.0 - 0.95 - $pitch * $k}]]]
        incr k
    }
    set k 0
    foreach net $top {
        lappend tracks [list $net [snapped [expr {$yc + $w / 2.0 + 0.6 + $pitch * $k}]]]
        incr k
    }
    set rail [lindex $top end]
    set ::rows($name) [dict create yc [snapped $yc] w $w tracks $tracks rail $rail \
        xmin $x0 xmax 0 wells {} inner $inner \
        ytop [snapped [expr {$yc + $w / 2.0 + 0.6 + $pitch * ([llength $top] - 1)}]]]
    set ::points($name) {}
    return [expr {[dict get $::rows($name) ytop] + 1.3}]
}

proc track_y {row net {which first}} {
    set found {}
    foreach track [dict get $::rows($row) tracks] {
        if {[lindex $track 0] eq $net} {
            lappend found [lindex $track 1]
        }
    }
    if {$found eq {}} {
        error "row $row has no track for $net"
    }
    return [expr {$which eq "first" ? [lindex $found 0] : [lindex $found end]}]
}

# Via stacks
proc via1 {x y} { rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
proc via2 {x y} { rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc via3 {x y} { rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# Risers from every terminal to its track, then the tracks
# A gate goes down to the nearest track of its net and a diffusion up to the
# first one, so a net may own one track on each side.
proc wire_row {row} {
    set yc [dict get $::rows($row) yc]
    set span {}
    foreach point $::points($row) {
        lassign $point kind x net pady
        if {$kind eq "sd" && $net in [dict get $::rows($row) inner]} {
            continue
        }
        if {$kind eq "gate"} {
            set y [track_y $row $net]
            if {$y > $yc} {
                error "row $row: gate net $net has no track below"
            }
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $pady
        } else {
            set y [track_y $row $net last]
            if {$y < $yc} {
                error "row $row: diffusion net $net has no track above"
            }
            rect m1 [expr {$x - 0.115}] $yc [expr {$x + 0.115}] $y
        }
        via1 $x $y
        dict lappend span $net/$y $x
    }
    dict set ::rows($row) span $span
}

# Horizontal tracks, from the trunk or the first terminal to the last
proc draw_tracks {row} {
    set span [dict get $::rows($row) span]
    foreach track [dict get $::rows($row) tracks] {
        lassign $track net y
        set xs {}
        if {[dict exists $span $net/$y]} {
            set xs [dict get $span $net/$y]
        }
        if {[info exists ::trunks($net)]} {
            lappend xs $::trunks($net)
        }
        if {$net eq [dict get $::rows($row) rail]} {
            lappend xs [dict get $::rows($row) xmin] [dict get $::rows($row) xmax]
        }
        if {[llength $xs] < 2} {
            puts "row $row: track $net at $y connects nothing"
            continue
        }
        if {[info exists ::trunks($net)]} {
            via2 $::trunks($net) $y
            lappend ::trunk_ys($net) $y
        }
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.16}]
    }
}

# Extra connection point on a track, for capacitors
proc tap_point {row net x {which last}} {
    set y [track_y $row $net $which]
    set span [dict get $::rows($row) span]
    dict lappend span $net/$y $x
    dict set ::rows($row) span $span
    return $y
}

# Well or substrate tap under the rail track
proc rail_tap {row kind {which last}} {
    set y [track_y $row [dict get $::rows($row) rail] $which]
    set x0 [dict get $::rows($row) xmin]
    set x1 [dict get $::rows($row) xmax]
    if {$kind eq "n"} {
        set diff nsubdiff
        set contact nsc
    } else {
        set diff psubdiff
        set contact psc
    }
    rect $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.17}] [expr {$x1 - 0.04}] [expr {$y + 0.17}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y - 0.16}] [expr {$x1 - 0.1}] [expr {$y + 0.16}]
    rect via1 [expr {$x0 + 0.3}] [expr {$y - 0.16}] [expr {$x1 - 0.3}] [expr {$y + 0.16}]
}

# N-well tap in the right trunk column, under a VDD track of a row
proc column_tap {row} {
    set y [track_y $row vdd first]
    set x $::column
    rect nsubdiff [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
    rect nsc [expr {$x - 0.38}] [expr {$y - 0.085}] [expr {$x + 0.38}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.46}] [expr {$y - 0.17}] [expr {$x + 0.46}] [expr {$y + 0.17}]
    rect mcon [expr {$x - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.4}] [expr {$y - 0.16}] [expr {$x + 0.4}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
}

# Vertical trunk over every track of its net
proc draw_trunks {} {
    foreach net [array names ::trunks] {
        if {![info exists ::trunk_ys($net)]} {
            error "trunk $net reaches no track"
        }
        set ys [lsort -real $::trunk_ys($net)]
        set x $::trunks($net)
        rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {max([lindex $ys end] + 0.2, [lindex $ys 0] + 1.0)}]
    }
}

# MIM capacitor with its plate's lower left corner at x y
# The bottom plate drops to the rail track and the top plate to the node
# track, both on the row under the capacitor's left edge, so the vias stay
# outside the MIM layer.
proc mim {w l x y row rail node {rail_which last} {node_which last}} {
    lassign [device_cell mim $w $l] name body
    lassign $body x0 y0
    box values 0 0 0 0
    getcell $name child 0 0 parent [um [expr {$x - $x0}]] [um [expr {$y - $y0}]]
    set yr [tap_point $row $rail [expr {$x - 0.8}] $rail_which]
    set yn [tap_point $row $node [expr {$x - 2.25}] $node_which]
    if {$yr < $y - 0.3 || $yr > $y + $l + 0.3 || $yn < $y + 0.3 || $yn > $y + $l - 0.3} {
        error "capacitor at $x $y misses its tracks on row $row"
    }
    rect m3 [expr {$x - 1.2}] [expr {$yr - 0.3}] [expr {$x - 0.1}] [expr {$yr + 0.3}]
    via2 [expr {$x - 0.8}] $yr
    rect m3 [expr {$x - 2.6}] [expr {$yn - 0.3}] [expr {$x - 1.9}] [expr {$yn + 0.3}]
    via2 [expr {$x - 2.25}] $yn
    via3 [expr {$x - 2.25}] $yn
    rect m4 [expr {$x - 2.6}] [expr {$yn - 0.3}] [expr {$x + 1.0}] [expr {$yn + 0.3}]
}

# Port label on a trunk
proc pin {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc start_cell {name} {
    cellname create $name
    load $name
    array unset ::rows
    array unset ::points
    array unset ::trunks
    array unset ::trunk_ys
}

proc write_cell {name} {
    set ::saved($name) [list [array get ::trunks] [array get ::trunk_ys]]
    gds write $::out/$name.gds
    puts "wrote $::out/$name.gds"
}



# Interdigitated pair on a common source
# Gates run A B B A so that both devices share every source contact.
proc interdigitated {a gate_a b gate_b source l units} {
    set spec [list $a]
    for {set k 0} {$k < $units} {incr k} {
        if {$k % 2 == 0} {
            lappend spec $gate_a $l $source $gate_b $l $b
        } else {
            lappend spec $gate_b $l $source $gate_a $l $a
        }
    }
    return $spec
}

proc check_column {} {
    if {[rows_xmax] + 1.6 > $::column} {
        error "rows reach [rows_xmax], too close to the trunk column at $::column"
    }
}

# VDD-tied metal 3 over state-node tracks, from x to the vdd trunk
proc shield {row net x {other {}} {reach 0.35}} {
    set ys [list [track_y $row $net last]]
    if {$other ne ""} {
        lappend ys [track_y $row $other last]
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.35}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + $reach}]
    set trunk $::trunks(vdd)
    set bottom [lindex [lsort -real $::trunk_ys(vdd)] 0]
    rect m3 $x $y0 [expr {$trunk + 0.2}] $y1
    rect m3 [expr {$trunk - 0.2}] $y0 [expr {$trunk + 0.2}] [expr {max($y1, $bottom)}]
}

# N-well over the pMOS rows and under the right trunk column
proc wells {} {
    set top [expr {$::pmos_top - 0.7}]
    rect nwell [expr {$::x0 - 0.45}] $::pmos_bottom [expr {$::right_edge + 0.4}] $top
    rect nwell [expr {$::column - 0.9}] 0 [expr {$::right_edge + 0.4}] $top
}

# Trunk columns
# VSS-domain trunks stand left of the rows and VDD-domain trunks right of
# them, so no track of one domain crosses a trunk of the other.
proc left_trunks {nets} {
    set k 0
    foreach net $nets {
        set ::trunks($net) [expr {0.6 + $::trunk_pitch * $k}]
        incr k
    }
}

proc right_trunks {x nets} {
    set k 0
    foreach net $nets {
        set ::trunks($net) [expr {$x + $::trunk_pitch * $k}]
        incr k
    }
    return [expr {$x + $::trunk_pitch * ($k - 1) + 0.6}]
}

proc rows_xmax {} {
    set xmax 0
    foreach row [array names ::rows] {
        set xmax [expr {max($xmax, [dict get $::rows($row) xmax])}]
    }
    return $xmax
}

proc row_bottom {row} {
    set ys {}
    foreach track [dict get $::rows($row) tracks] {
        lappend ys [lindex $track 1]
    }
    return [tcl::mathfunc::min {*}$ys]
}

# Right trunk column of both leaves, so that vt and vdd run straight
# between them in the core
set column 95.0

# Low-pass pair
start_cell lowpass_pair
set x0 8.5
left_trunks {vss ntau ncas dc dm dmo dmc iopl}

# Diffuser chain on one diffusion
set y [row chain $x0 1.0 1 {ibdiff} {vs vdd dl dr sl sr vss}]
strip chain nfet_01v8 1 $x0 {sl ibdiff 20 dl ibdiff 20 vs ibdiff 20 dr ibdiff 20 sr}

# Subtracting mirror, two rows of a common-centroid array with dummies
# Row b starts with the output side and row a with the diode side. The
# followers' sinks and the diffuser devices fill the rest of the rows, with
# their VDD-domain drains at the right end.
set y [row mirror_b $x0 $y 10 {dmc ncas ntau vss ibdiff} {iopl dmo dm dmc tnc kcc ntau xc ibsur ibdiff vc vs vdd vss}]
set x [strip mirror_b nfet_01v8 10 $x0 {vss vss 0.5 vss}]
set array_x $x
set x [strip mirror_b nfet_01v8 10 $x {iopl ncas 0.5 dmo dmc 15 vss dmc 15 dm ncas 0.5 dmc}]
set x [strip mirror_b nfet_01v8 10 $x {vss vss 0.5 vss}]
set x [strip mirror_b nfet_01v8 0.5 $x {tnc ntau 15 vss ntau 15 kcc}]
set x [strip mirror_b nfet_01v8 4 $x {tnc ncas 0.5 ntau}]
set x [strip mirror_b nfet_01v8 4 $x {kcc ncas 0.5 xc}]
set x [strip mirror_b nfet_01v8 4 $x {ibsur ibdiff 2 ibdiff}]
set x [strip mirror_b nfet_01v8 4 $x {vs ibdiff 2 vc}]
set shield_b $x

set y [row mirror_a $x0 $y 10 {dmc ncas dc vss} {dmc dm dmo iopl dcc mcc dc ncas vc vss}]
set x [strip mirror_a nfet_01v8 10 $x0 {vss vss 0.5 vss}]
set x [strip mirror_a nfet_01v8 10 $x {dmc ncas 0.5 dm dmc 15 vss dmc 15 dmo ncas 0.5 iopl}]
set x [strip mirror_a nfet_01v8 10 $x {vss vss 0.5 vss}]
set x [strip mirror_a nfet_01v8 0.5 $x {dcc dc 15 vss dc 15 mcc}]
set x [strip mirror_a nfet_01v8 4 $x {dcc ncas 0.5 dc}]
set x [strip mirror_a nfet_01v8 0.5 $x {vss ncas 15 ncas}]
set x [strip mirror_a nfet_01v8 4 $x {mcc ncas 0.5 vc}]
set nmos_top $y

# Output cascodes, on a row of their own to keep iopl short
# The second cascode is set apart so that no VDD-domain riser runs beside
# the iopl riser.
set y [expr {$y + 1.5}]
set y [row cascodes $x0 $y 1.4 {ibtau} {iopl dmc nc ns vdd}]
set pmos_bottom [expr {[row_bottom cascodes] - 0.6}]
set x [strip cascodes pfet_01v8 1.4 $x0 {iopl ibtau 0.4 nc}]
set x [strip cascodes pfet_01v8 1.4 [expr {$x + 1.5}] {dmc ibtau 0.4 ns}]

# Centre tau cell and the first row of the output pair
set y [row output_a $x0 $y 16 {vc vs vt xc ibtau vdd} {dc lcc sc xc nc ns vdd}]
set x [strip output_a pfet_01v8 8 $x0 {dc ibtau 0.5 lcc}]
set x [strip output_a pfet_01v8 16 $x [interdigitated lcc vt xc vc sc 2 5]]
set x [strip output_a pfet_01v8 2 $x {sc xc 1 vdd}]
set output_x $x
set x [strip output_a pfet_01v8 16 $x {vdd vdd 6.4 vdd}]
set x [strip output_a pfet_01v8 16 $x {nc vc 6.4 vdd vs 6.4 ns vs 6.4 vdd vc 6.4 nc}]
set x [strip output_a pfet_01v8 16 $x {vdd vdd 6.4 vdd}]

# Surround replica and the second row of the output pair
set y [row output_b $x0 $y 16 {vc vs vdd ibsur} {ibsur nc ns vdd}]
set x [strip output_b pfet_01v8 16 [expr {$output_x - 7.3}] {ibsur ibsur 6.4 vdd}]
set x [strip output_b pfet_01v8 16 $output_x {vdd vdd 6.4 vdd}]
set x [strip output_b pfet_01v8 16 $x {ns vs 6.4 vdd vc 6.4 nc vc 6.4 vdd vs 6.4 ns}]
set x [strip output_b pfet_01v8 16 $x {vdd vdd 6.4 vdd}]

# Tau reference, its copies and their cascodes
set y [row reference $x0 $y 8 {ibtau} {ntau ncas tcc qcc pcc vc ibtau vdd}]
set x [strip reference pfet_01v8 8 $x0 {ntau ibtau 0.5 tcc}]
set x [strip reference pfet_01v8 8 $x {ncas ibtau 0.5 qcc}]
set x [strip reference pfet_01v8 0.5 $x {tcc ibtau 15 vdd ibtau 15 ibtau}]
set x [strip reference pfet_01v8 0.5 $x {qcc ibtau 15 vdd ibtau 15 pcc}]
set x [strip reference pfet_01v8 8 $x {pcc ibtau 0.5 vc}]
set pmos_top $y


check_column
set right_edge [right_trunks $column {vdd vs vc xc nc ns vt ibtau ibsur ibdiff sl sr}]

foreach row [array names rows] {
    wire_row $row
}

# Capacitors
# Cc and the three surround capacitors sit over the output pair, the small
# VDD capacitors over the diffuser chain, and the two VSS capacitors over
# the sinks. No VDD capacitor covers an iopl track.
set yc [expr {[track_y output_a vdd] - 4.8}]
set ys [expr {$yc + 31.6}]
mim 30 30 11.5 $yc output_a vdd vc first first
mim 27 27 46.5 $yc output_a vdd vs first first
mim 8 8 78.5 [expr {$yc + 4.3}] output_a vdd ibtau first first
mim 5 5 78.5 [expr {[track_y output_a vdd last] - 4.65}] output_a vdd xc last last
mim 27 27 11.5 $ys output_b vdd vs first first
mim 27 27 43.5 $ys output_b vdd vs first first
mim 8 8 75.5 [expr {[track_y output_b vdd last] - 7.6}] output_b vdd ibsur last last
foreach net {sl dl dr sr} x {48.5 60.6 72.7 84.8} {
    mim 7 7 $x 1.0 chain vdd $net
}
# The diffuser gate's capacitor hangs under the chain, where its VDD plate
# also covers the gate track; at 1 pF it outweighs the gate's wiring to
# VSS-domain nets thirty times over.
mim 30 17 12.0 -12.6 chain vdd ibdiff first first
mim 8 8 50.0 9.7 mirror_b vss ntau first first
mim 8 8 63.0 9.7 mirror_b vss ncas first first

foreach row [array names rows] {
    draw_tracks $row
    rail_tap $row [expr {[dict get $rows($row) rail] eq "vdd" ? "n" : "p"}]
}
rail_tap output_a n first
# The column's well reaches down to the chain, so it gets a tap of its own there
column_tap chain
draw_trunks

# Shields over the state nodes in the sink rows
# vs and vc leave the chain and the sink rows on tracks over the substrate,
# so VDD-tied metal 3 covers them up to the vdd trunk.
shield chain vs 47.0 {} 0.45
shield mirror_b vc 78.2 vs
shield mirror_a vc [expr {[dict get $rows(mirror_a) xmax] - 2.0}]

wells
foreach net {vt iopl sl sr ibtau ibsur ibdiff vdd vss} {
    pin $net m3 $trunks($net) [lindex [lsort -real $trunk_ys($net)] end]
}
write_cell lowpass_pair

# Highpass
start_cell highpass
set x0 7.5
left_trunks {vss ibout ntau ncas da db dq}

# Tau sinks, the state pull-down and their cascodes
set y [row sinks $x0 1.0 4 {ntau da ncas vss} {ntau ka ma da vh xa vdd vss}]
set x [strip sinks nfet_01v8 4 $x0 {ntau ntau 20 vss ntau 20 ka}]
set x [strip sinks nfet_01v8 2 $x {da da 20 vss da 20 ma}]
set x [strip sinks nfet_01v8 1 $x {ma ncas 1 vh}]
set x [strip sinks nfet_01v8 1 $x {ka ncas 1 xa}]
set shield_sinks $x

# Output bias, the mirrors of I_T1 and I_T, and the pMOS cascode bias sink
set y [row mirrors $x0 $y 4 {ibout db dq ntau ncas vss} {ibout kb db kq dq mq ntau nbc ncas pcas xb xq vt vss}]
set x [strip mirrors nfet_01v8 2 $x0 {ibout ibout 10 vss ibout 10 kb}]
set x [strip mirrors nfet_01v8 2 $x {db db 10 vss db 10 kq}]
set x [strip mirrors nfet_01v8 2 $x {dq dq 10 vss dq 10 mq}]
set x [strip mirrors nfet_01v8 1 $x {ntau ncas 1 ncas}]
set x [strip mirrors nfet_01v8 4 $x {vss ntau 1 nbc ntau 1 vss ntau 1 nbc ntau 1 vss}]
set x [strip mirrors nfet_01v8 1 $x {nbc ncas 1 pcas}]
set x [strip mirrors nfet_01v8 1 $x {kb ncas 1 xb}]
set x [strip mirrors nfet_01v8 1 $x {kq ncas 1 xq}]
set x [strip mirrors nfet_01v8 1 $x {mq ncas 1 vt}]
set nmos_top $y

# Tau reference, its copies and the state charge current
set y [expr {$y + 1.5}]
set y [row reference $x0 $y 4 {ibtau} {ncas tc ibtau vh pcas vdd}]
set pmos_bottom [expr {[row_bottom reference] - 0.6}]
set x [strip reference pfet_01v8 4 $x0 {ncas ibtau 0.5 tc ibtau 0.5 ncas}]
set x [strip reference pfet_01v8 4 $x {tc ibtau 20 vdd ibtau 20 vh}]
set x [strip reference pfet_01v8 4 $x {ibtau ibtau 20 vdd}]

# Followers, interdigitated translinear pairs and the vt diode
set y [row pairs $x0 $y 7 {xa vh vlog pcas xb xq vt} {da la sa xa db lb sb xb dq lq sq xq vt vdd}]
set x [strip pairs pfet_01v8 4 $x0 {da pcas 0.5 la}]
set x [strip pairs pfet_01v8 7 $x [interdigitated la vlog xa vh sa 1.4 5]]
set x [strip pairs pfet_01v8 1 $x {sa xa 1 vdd}]
set x [strip pairs pfet_01v8 4 $x {db pcas 0.5 lb}]
set x [strip pairs pfet_01v8 5 $x [interdigitated lb vlog xb vh sb 0.5 5]]
set x [strip pairs pfet_01v8 4 $x {sb xb 1 vdd}]
set x [strip pairs pfet_01v8 4 $x {dq pcas 0.5 lq}]
set x [strip pairs pfet_01v8 5 $x [interdigitated lq vlog xq vh sq 0.5 5]]
set x [strip pairs pfet_01v8 4 $x {sq xq 1 vdd}]
set x [strip pairs pfet_01v8 6.4 $x {vt vt 6.4 vdd vt 6.4 vt}]

# Cascode bias diode, four long devices on one diffusion
set y [row bias $x0 $y 1 {pcas} {pcas vdd} {pb1 pb2 pb3}]
set x [strip bias pfet_01v8 1 $x0 {pcas pcas 20 pb1 pcas 20 pb2 pcas 20 pb3 pcas 20 vdd}]
set pmos_top $y

check_column
set right_edge [right_trunks $column {vdd vh xa xb xq pcas vt vlog ibtau}]

foreach row [array names rows] {
    wire_row $row
}

# Capacitors
mim 25 25 10.5 [expr {[track_y reference vh last] - 0.9}] reference vdd vh last last
mim 8 8 40.5 [expr {[track_y reference vdd] - 8.0}] reference vdd ibtau last last
mim 8 8 53.5 [expr {[track_y reference vdd] - 8.0}] reference vdd pcas last last
mim 5 5 45.0 [expr {[track_y pairs vdd last] - 4.7}] pairs vdd xb last last
mim 5 5 55.5 [expr {[track_y pairs vdd last] - 4.7}] pairs vdd xq last last
mim 5 5 87.5 9.5 sinks vdd xa last last
mim 8 8 10.5 0.8 sinks vss ntau first first
mim 8 8 23.5 0.8 sinks vss ncas first first
mim 8 8 10.5 [expr {[track_y mirrors vss] - 0.25}] mirrors vss ibout first first

foreach row [array names rows] {
    draw_tracks $row
    rail_tap $row [expr {[dict get $rows($row) rail] eq "vdd" ? "n" : "p"}]
}
draw_trunks

# Shield over vh where it leaves the sink row
shield sinks vh [expr {$shield_sinks - 4.0}]

wells
foreach net {vlog vt ibtau ibout vdd vss} {
    pin $net m3 $trunks($net) [lindex [lsort -real $trunk_ys($net)] end]
}
write_cell highpass

# Core: the highpass stacked over the low-pass pair
# Both leaves put vss first in the left column and vdd and vt at the same
# places in the right one, so those trunks simply run on between them.
start_cell core
box values 0 0 0 0
getcell lowpass_pair child 0 0 parent 0 0
select top cell
set lowpass_top [lindex [select bbox] 3]
select clear
box values 0 0 0 0
getcell highpass child 0 0 parent 0 0
select top cell
set highpass_bottom [lindex [select bbox] 1]
select clear
set offset [snapped [expr {$lowpass_top + 2.0 - $highpass_bottom}]]
select top cell
select cell highpass_0
delete
box values 0 0 0 0
getcell highpass child 0 0 parent 0 [um $offset]
select clear

set leaves [dict create lowpass_pair 0 highpass $offset]
foreach net {vss vdd vt} {
    array set low [lindex $saved(lowpass_pair) 0]
    array set low_ys [lindex $saved(lowpass_pair) 1]
    array set high [lindex $saved(highpass) 0]
    array set high_ys [lindex $saved(highpass) 1]
    if {$low($net) != $high($net)} {
        error "core: the $net trunks of the leaves are not aligned"
    }
    set x $low($net)
    set y0 [lindex [lsort -real $low_ys($net)] end]
    set y1 [expr {[lindex [lsort -real $high_ys($net)] 0] + $offset}]
    rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
}

# Core ports on the leaves' own port trunks
foreach {net leaf leaf_net} {
    vlog highpass vlog  ibtau_h highpass ibtau  ibout highpass ibout
    iopl lowpass_pair iopl  sl lowpass_pair sl  sr lowpass_pair sr
    ibtau_c lowpass_pair ibtau  ibsur lowpass_pair ibsur  ibdiff lowpass_pair ibdiff
    vdd lowpass_pair vdd  vss lowpass_pair vss
} {
    array set leaf_trunks [lindex $saved($leaf) 0]
    array set leaf_ys [lindex $saved($leaf) 1]
    pin $net m3 $leaf_trunks($leaf_net) [expr {[lindex [lsort -real $leaf_ys($leaf_net)] end] + [dict get $leaves $leaf]}]
}
select top cell
puts [format "core extent: %s" [select bbox]]
write_cell core

quit -noprompt
