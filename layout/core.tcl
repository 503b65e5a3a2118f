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
# row's rail, which carries the well or substrate tap.
proc row {name x0 ybase w bottom top} {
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
        xmin $x0 xmax 0 wells {} \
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
    if {$yr < $y || $yr > $y + $l || $yn < $y + 0.5 || $yn > $y + $l - 0.5} {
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

# Low-pass pair
start_cell lowpass_pair
set x0 17.5
set trunk_order {vss sl sr ibdiff ibsur vdd vc vs vt ibtau nc ns xc ntau ncas dc dm dmo dmc iopl}
set k 0
foreach net $trunk_order {
    set trunks($net) [expr {0.6 + $trunk_pitch * $k}]
    incr k
}

# Diffuser chain on one diffusion
set y [row chain $x0 1.0 1 {ibdiff} {sl dl vs dr sr vdd vss}]
strip chain nfet_01v8 1 $x0 {sl ibdiff 20 dl ibdiff 20 vs ibdiff 20 dr ibdiff 20 sr}

# Diffuser bias and vertical diffuser
set y [row bias $x0 $y 4 {ncas ibdiff} {ncas ibdiff ibsur vc vs vdd vss}]
set x [strip bias nfet_01v8 1 $x0 {vs ibdiff 2 vc}]
set x [strip bias nfet_01v8 0.5 $x {ncas ncas 15 vss}]
set x [strip bias nfet_01v8 4 $x {ibsur ibdiff 2 ibdiff}]

# Subtracting mirror, two rows of a common-centroid array
# Row b starts with the output side and row a with the diode side.
set y [row mirror_b $x0 $y 10 {dmc ncas dc vss} {iopl dmo dm dmc dc vc vss}]
set x [strip mirror_b nfet_01v8 0.5 $x0 {vc dc 15 vss dc 15 dc}]
set x [strip mirror_b nfet_01v8 10 $x {vss vss 0.5 vss}]
set x [strip mirror_b nfet_01v8 10 $x {iopl ncas 0.5 dmo dmc 15 vss dmc 15 dm ncas 0.5 dmc}]
set x [strip mirror_b nfet_01v8 10 $x {vss vss 0.5 vss}]

set y [row mirror_a $x0 $y 10 {dmc ncas ntau vss} {dmc dm dmo iopl ntau xc vss}]
set x [strip mirror_a nfet_01v8 0.5 $x0 {xc ntau 15 vss ntau 15 ntau}]
set x [strip mirror_a nfet_01v8 10 $x {vss vss 0.5 vss}]
set x [strip mirror_a nfet_01v8 10 $x {dmc ncas 0.5 dm dmc 15 vss dmc 15 dmo ncas 0.5 iopl}]
set x [strip mirror_a nfet_01v8 10 $x {vss vss 0.5 vss}]
set nmos_top $y

# Output pair, two rows of a common-centroid array with dummies
set y [expr {$y + 1.5}]
set pmos_bottom $y

# Output cascodes, on a row of their own to keep iopl short
# The second cascode is set apart so that no VDD-domain riser runs beside
# the iopl riser.
set y [row cascodes $x0 $y 1.4 {ibtau} {iopl dmc nc ns vdd}]
set x [strip cascodes pfet_01v8 1.4 $x0 {iopl ibtau 0.4 nc}]
set x [strip cascodes pfet_01v8 1.4 [expr {$x + 1.5}] {dmc ibtau 0.4 ns}]

set y [row output_a $x0 $y 16 {vc vs vdd} {nc ns vdd}]
set array_x [expr {$x0 + 2.52}]
set x $array_x
set x [strip output_a pfet_01v8 16 $x {vdd vdd 6.4 vdd}]
set x [strip output_a pfet_01v8 16 $x {nc vc 6.4 vdd vs 6.4 ns vs 6.4 vdd vc 6.4 nc}]
set x [strip output_a pfet_01v8 16 $x {vdd vdd 6.4 vdd}]

set y [row output_b $x0 $y 16 {vc vs vdd ibsur} {nc ns ibsur vdd}]
set x [strip output_b pfet_01v8 16 $array_x {vdd vdd 6.4 vdd}]
set x [strip output_b pfet_01v8 16 $x {ns vs 6.4 vdd vc 6.4 nc vc 6.4 vdd vs 6.4 ns}]
set x [strip output_b pfet_01v8 16 $x {vdd vdd 6.4 vdd}]
set x [strip output_b pfet_01v8 16 $x {ibsur ibsur 6.4 vdd}]

# Centre tau cell: follower shunt and interdigitated translinear pair
set y [row centre $x0 $y 10 {xc vc vt} {xc sc dc vdd}]
set x [strip centre pfet_01v8 2 $x0 {sc xc 1 vdd}]
set x [strip centre pfet_01v8 10 $x [interdigitated xc vc dc vt sc 2 8]]

# Tau reference and its copies
set y [row reference $x0 $y 0.5 {ibtau} {ibtau ntau ncas vc vdd}]
set x [strip reference pfet_01v8 0.5 $x0 {ibtau ibtau 15 vdd ibtau 15 ntau}]
set x [strip reference pfet_01v8 0.5 $x {ncas ibtau 15 vdd ibtau 15 vc}]
set pmos_top $y
foreach row [array names rows] {
    puts "$row: [dict get $rows($row) tracks]"
}

foreach row [array names rows] {
    wire_row $row
}

# Capacitors over the rows of their own rail
mim 30 30 24 [expr {[track_y output_a vc] - 0.5}] output_a vdd vc last first
mim 8 8 62 [expr {[track_y output_b ibsur last] - 7.2}] output_b vdd ibsur
mim 8 8 24 [expr {[track_y reference ibtau] - 2.75}] reference vdd ibtau last first
mim 5 5 40 [expr {[track_y centre xc last] - 2.75}] centre vdd xc last last
mim 8 8 22 12 bias vdd ibdiff last last
foreach net {sl dl dr sr} x {22 34 46 58} {
    mim 7 7 $x 1.2 chain vdd $net
}
mim 8 8 62 39.5 mirror_a vss ncas first first
mim 8 8 62 50 mirror_a vss ntau last last

foreach row [array names rows] {
    draw_tracks $row
    rail_tap $row [expr {[dict get $rows($row) rail] eq "vdd" ? "n" : "p"}]
}
rail_tap output_a n first
draw_trunks

# N-well over the pMOS rows and under the VDD-domain trunks
set xmax 0
foreach row [array names rows] {
    set xmax [expr {max($xmax, [dict get $rows($row) xmax])}]
}
rect nwell [expr {$x0 - 1.0}] [expr {[track_y cascodes ibtau] - 0.6}] [expr {$xmax + 1.0}] [expr {$pmos_top - 0.7}]
rect nwell 0 0 [expr {$trunks(xc) + 0.6}] [expr {$pmos_top - 0.7}]
rect nwell 0 0 [expr {$x0 - 0.9}] [expr {[dict get $rows(bias) ytop] + 0.5}]
rect nwell 0 [dict get $rows(output_b) yc] $x0 [expr {$pmos_top - 0.7}]

foreach net {vt iopl sl sr ibtau ibsur ibdiff vdd vss} {
    pin $net m3 $trunks($net) [lindex [lsort -real $trunk_ys($net)] end]
}
puts "lowpass_pair rows:"
foreach row [array names rows] {
    puts [format "  %-10s yc %7.2f top %7.2f xmax %7.2f" $row [dict get $rows($row) yc] [dict get $rows($row) ytop] [dict get $rows($row) xmax]]
}
write_cell lowpass_pair

# Highpass
start_cell highpass
set x0 12.5
set trunk_order {vdd vlog vh vt ibtau xa xb vss ibout ntau da db}
set k 0
foreach net $trunk_order {
    set trunks($net) [expr {0.6 + $trunk_pitch * $k}]
    incr k
}

# Output bias and I_T mirror
set y [row sinks $x0 1.0 2 {ibout db} {ibout xb db vt vss}]
set x [strip sinks nfet_01v8 2 $x0 {ibout ibout 10 vss ibout 10 xb}]
set x [strip sinks nfet_01v8 2 $x {db db 10 vss db 10 vt}]

# Tau sinks and the state pull-down
set y [row sinks_tau $x0 $y 0.5 {da ntau} {vh da ntau xa vss}]
set x [strip sinks_tau nfet_01v8 0.5 $x0 {vh da 15 vss da 15 da}]
set x [strip sinks_tau nfet_01v8 0.5 $x {ntau ntau 15 vss ntau 15 xa}]
set y [expr {$y + 1.5}]

# Followers, interdigitated translinear pairs and the vt diode
set y [row pairs $x0 $y 12.8 {xa vh vlog xb vt vdd} {xa sa da xb sb db vt vdd}]
set x [strip pairs pfet_01v8 1 $x0 {sa xa 1 vdd}]
set x [strip pairs pfet_01v8 5 $x [interdigitated xa vh da vlog sa 1 5]]
set x [strip pairs pfet_01v8 4 $x {sb xb 1 vdd}]
set x [strip pairs pfet_01v8 10 $x [interdigitated xb vh db vlog sb 1 5]]
set x [strip pairs pfet_01v8 12.8 $x {vt vt 6.4 vdd}]

# Tau reference and the state charge current
set y [row reference $x0 $y 0.5 {ibtau} {ibtau ntau vh vdd}]
set x [strip reference pfet_01v8 0.5 $x0 {vh ibtau 15 vdd ibtau 15 ibtau}]
set x [strip reference pfet_01v8 0.5 $x {vdd ibtau 15 ntau}]
set pmos_top $y
foreach row [array names rows] {
    puts "$row: [dict get $rows($row) tracks]"
}

foreach row [array names rows] {
    wire_row $row
}

# Capacitors over the rows of their own rail
mim 25 25 17 20 pairs vdd vh last first
mim 8 8 47 38.5 reference vdd ibtau last first
mim 5 5 47 17.2 pairs vdd xa first first
mim 5 5 61 35.8 pairs vdd xb last last
mim 8 8 32 7 sinks_tau vss ntau last last
mim 8 8 20 0.5 sinks vss ibout last last

foreach row [array names rows] {
    draw_tracks $row
    rail_tap $row [expr {[dict get $rows($row) rail] eq "vdd" ? "n" : "p"}]
}
rail_tap pairs n first
draw_trunks

set xmax 0
foreach row [array names rows] {
    set xmax [expr {max($xmax, [dict get $rows($row) xmax])}]
}
rect nwell [expr {$x0 - 1.0}] [expr {[track_y pairs vdd] - 0.6}] [expr {$xmax + 1.0}] [expr {$pmos_top - 0.7}]
rect nwell 0 0 [expr {$trunks(xb) + 0.6}] [expr {$pmos_top - 0.7}]
rect nwell 0 [expr {[track_y pairs vdd] - 0.6}] $x0 [expr {$pmos_top - 0.7}]

foreach net {vlog vt ibtau ibout vdd vss} {
    pin $net m3 $trunks($net) [lindex [lsort -real $trunk_ys($net)] end]
}
write_cell highpass

# Core: the two leaves side by side
# vt, vdd and vss run under both leaves on metal 2, each from its own
# trunk extended downwards, so nothing crosses the capacitors.
start_cell core
box values 0 0 0 0
getcell lowpass_pair child 0 0 parent 0 0
select top cell
set offset [expr {[lindex [select bbox] 2] + 4.0}]
box values 0 0 0 0
getcell highpass child 0 0 parent [um $offset] 0

set leaves [dict create lowpass_pair 0 highpass $offset]
set y -1.5
foreach net {vt vdd vss} {
    set xs {}
    dict for {leaf dx} $leaves {
        array set leaf_trunks [lindex $saved($leaf) 0]
        array set leaf_ys [lindex $saved($leaf) 1]
        set x [expr {$leaf_trunks($net) + $dx}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [lindex [lsort -real $leaf_ys($net)] 0]
        via2 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    set y [expr {$y - 0.8}]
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
    pin $net m3 [expr {$leaf_trunks($leaf_net) + [dict get $leaves $leaf]}] [lindex [lsort -real $leaf_ys($leaf_net)] end]
}
write_cell core

quit -noprompt
