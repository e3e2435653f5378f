# ------------------------------------------------------------------------------
# sar_comparator.tcl  Mirror-symmetric double-tail latch comparator
# ------------------------------------------------------------------------------
# Run in build/layout with Magic in batch (make layout). Writes sar_comparator.gds.

# ------------------------------------------------------------------------------
# Input pair placement
# ------------------------------------------------------------------------------
# Finger of every gate in the two rows of the input pair, left to right: A for
# xinp, B for xinn, d for a dummy. Each pair of fingers shares its drain, so a
# drain strip always lies between two fingers of one device, and every other
# strip, the row ends included, is the tail. The lower row is the upper one
# turned half a turn with A and B exchanged, so each device has the same
# centroid and every net of one device has the shape of its partner's.
set pair_rows {
    dAABBBBAAd
    dBBAAAABBd
}

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------
# x is measured from the mirror axis and y from the bottom edge.
set pair_w       6.88    ;# eight fingers give xinp's 55 um
set pair_l       0.2
set row_offset   4.41    ;# each pair row from the pair centre
set lat_inner    3.7     ;# metal3 buses, see bus
set lat_outer    4.8
set di_inner     5.9
set di_outer     7.0
set in_strap     3.25    ;# inp and inn, metal3, up to the top edge
set half_width   13.7

set track        0.3     ;# metal2 track width
set bus          0.4     ;# metal3 bus width
set rail         0.48    ;# metal1 supply rail height

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc fail {message} {
    puts stderr "sar_comparator.tcl: $message"
    exit 1
}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

proc hbar {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vbar {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contact with the metal patches its enclosure rules ask for
proc via {layer x y} {
    switch $layer {
        via1 {rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
              rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
              square via1 $x $y 0.26}
        via2 {square m2 $x $y 0.37; square m3 $x $y 0.34; square via2 $x $y 0.28}
        via3 {square m3 $x $y 0.38; square m4 $x $y 0.34; square via3 $x $y 0.32}
        default {fail "no contact $layer"}
    }
}

# Stack of contacts from metal1 up to the given metal. A metal3 landing
# between two contacts is widened to its minimum area.
proc stack {x y top} {
    via via1 $x $y
    if {$top >= 3} {via via2 $x $y}
    if {$top >= 4} {
        square m3 $x $y 0.5
        via via3 $x $y
    }
}

# Each side carries a metal3 bus for each of lat_a, lat_b, di_a and di_b: the
# net of its own side inner, its partner outer. Every device then connects on
# its own side, and the two sides are mirror images. bus gives the x of net's
# bus on side s (-1 left, 1 right).
proc bus {net s} {
    global lat_inner lat_outer di_inner di_outer
    set home [expr {$net in {lat_a di_a} ? -1 : 1}]
    if {$net in {lat_a lat_b}} {
        return [expr {$s * ($home == $s ? $lat_inner : $lat_outer)}]
    }
    return [expr {$s * ($home == $s ? $di_inner : $di_outer)}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Every device comes from the kit's generator with contacts on both ends of
# its gates, which makes the cell symmetric about the gate centre. device
# places it centred on x y, turned a quarter clockwise with "turn", or turned
# and then flipped left to right with "mirror". The geometry that the wiring
# needs is kept in dev(NAME,...):
#   pitch    strip pitch (strips run along y, or along x when turned)
#   gate     gate contact offset from the centre, across the strips
#   pad      gate contact metal1 length along the strips
proc device {name type w l nf x y {turn ""} args} {
    global dev
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 0 {*}$args
    select cell $name
    if {$turn ne ""} {clockwise 90}
    if {$turn eq "mirror"} {sideways}
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    set dx [expr {$x - ($x1 + $x2) * $scale / 2.0}]
    set dy [expr {$y - ($y1 + $y2) * $scale / 2.0}]
    move to [format %.3fum [expr {$x1 * $scale + $dx}]] [format %.3fum [expr {$y1 * $scale + $dy}]]
    select clear

    set pitch [expr {$nf > 1 && $l < 0.185 ? 0.48 : $l + 0.29}]
    set gate [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,nf) $nf
    set dev($name,turn) $turn
    set dev($name,pitch) $pitch
    set dev($name,gate) $gate
    set dev($name,pad) [expr {max(0.29, $l - 0.04)}]
}

# Centre of diffusion strip i, counted from the left (from the top when turned)
proc strip {name i} {
    global dev
    set u [expr {($i - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
    if {$dev($name,turn) ne ""} {
        return [list $dev($name,x) [expr {$dev($name,y) - $u}]]
    }
    return [list [expr {$dev($name,x) + $u}] $dev($name,y)]
}

# Centre of gate j's contact on side s (1 top or right, -1 bottom or left)
proc pad {name j s} {
    global dev
    set u [expr {($j + 0.5 - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
    set v [expr {$s * $dev($name,gate)}]
    if {$dev($name,turn) eq "mirror"} {
        return [list [expr {$dev($name,x) - $v}] [expr {$dev($name,y) - $u}]]
    }
    if {$dev($name,turn) eq "turn"} {
        return [list [expr {$dev($name,x) + $v}] [expr {$dev($name,y) - $u}]]
    }
    return [list [expr {$dev($name,x) + $u}] [expr {$dev($name,y) + $v}]]
}

# Side of gate j's only contact in a row whose short gates alternate them
proc pad_side {j} {
    return [expr {$j % 2 ? 1 : -1}]
}

# Supply rail: tap diffusion, contacts and metal1 across x1..x2
proc tap_rail {net y x1 x2} {
    global rail
    if {$net eq "vdda"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    rect $diff [expr {$x1 + 0.3}] [expr {$y - 0.25}] [expr {$x2 - 0.3}] [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.4}] [expr {$y - 0.165}] [expr {$x2 - 0.4}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    hbar m1 $y $x1 $x2 $rail
}

drc off
load sar_comparator
edit

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# From the bottom: the output tracks, the clock buffer with xtail1 under its
# own vdda rail, the latch between a vssa rail and a vdda rail, and the input
# pair between that rail and the top one. Every rail spans the cell.
set outp_y       0.5
set outn_y       1.1
set tail1_y      2.3
set clock_vdda   [expr {$tail1_y + 1.1}]
set clock_p_y    [expr {$clock_vdda + 1.0}]
set clock_n_y    [expr {$clock_p_y + 2.0}]
set latch_bottom [expr {$clock_n_y + 1.0}]
set tail2_y      [expr {$latch_bottom + 1.35}]
set latn_y2      [expr {$tail2_y + 1.7}]
set latn_y1      [expr {$latn_y2 + 2.4}]
set latp_y2      [expr {$latn_y1 + 2.5}]
set latp_y1      [expr {$latp_y2 + 2.0}]
set pull_y2      [expr {$latp_y1 + 3.4}]
set pull_y1      [expr {$pull_y2 + 4.4}]
set pair_bottom  [expr {$pull_y1 + 5.1}]
set pair_centre  [expr {$pair_bottom + 9.9}]
set pair_top     [expr {$pair_centre + 9.9}]
set well_edge    [expr {$latp_y2 - 1.25}]
set clock_well   [expr {$clock_n_y - 1.0}]
set side_p_y     [expr {$well_edge + 1.0}]
set side_n_y     [expr {$well_edge - 1.1}]

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
if {[llength $pair_rows] != 2} {fail "the pair needs two rows"}
foreach row $pair_rows {
    if {![regexp {^[ABd]{10}$} $row]} {fail "bad pair row $row"}
}
set fingers(A) 0
set fingers(B) 0
foreach row $pair_rows {
    foreach c [split $row ""] {if {$c ne "d"} {incr fingers($c)}}
}
if {$fingers(A) != $fingers(B)} {fail "xinp has $fingers(A) fingers and xinn $fingers(B)"}

# Net of strip i in a row: drains between two fingers of one device, tail
# everywhere else
proc strip_net {row i} {
    if {$i % 2 || $i == 0 || $i == [string length $row]} {return tail}
    set left [string index $row [expr {$i - 1}]]
    set right [string index $row $i]
    if {$left ne $right || $left eq "d"} {fail "strip $i of $row lies between $left and $right"}
    return [dict get {A di_a B di_b} $left]
}

# Gate contacts lie in three channels, over, between and under the rows. In
# the outer channels the gates of the row's own device come to the inner
# track, and the middle channel has inp above inn.
set pad_reach {inner 0.55 outer 1.05}
set row_y [list [expr {$pair_centre + $row_offset}] [expr {$pair_centre - $row_offset}]]

foreach r {0 1} {
    set row [lindex $pair_rows $r]
    set y [lindex $row_y $r]
    # Strip contacts cover 40 percent of the width to keep the drain strips
    # short beside the tail ones.
    device pair$r pfet $pair_w $pair_l 10 0 $y "" diffcov 40 viasrc 40 viadrn 40

    # drains and tail on metal2 tracks over the row, drains to both buses
    set track_y [dict create di_a [expr {$y + 0.6}] tail $y di_b [expr {$y - 0.6}]]
    foreach net {di_a tail di_b} {set ends($r,$net) {}}
    for {set i 0} {$i <= 10} {incr i} {
        set net [strip_net $row $i]
        set x [lindex [strip pair$r $i] 0]
        via via1 $x [dict get $track_y $net]
        lappend ends($r,$net) $x
    }
    foreach net {di_a tail di_b} {
        set xs [lsort -real $ends($r,$net)]
        set x1 [expr {[lindex $xs 0] - 0.16}]
        set x2 [expr {[lindex $xs end] + 0.16}]
        if {$net ne "tail"} {
            set x1 [bus $net -1]
            set x2 [bus $net 1]
            via via2 $x1 [dict get $track_y $net]
            via via2 $x2 [dict get $track_y $net]
        }
        hbar m2 [dict get $track_y $net] $x1 $x2 $track
    }
    stack 0 $y 4

    # gates: one contact each, alternating sides
    for {set j 0} {$j < 10} {incr j} {
        set c [string index $row $j]
        set s [pad_side $j]
        lassign [pad pair$r $j $s] x yp
        if {$c eq "d"} {
            # dummy gate onto the two tail strips beside it
            set x1 [expr {[lindex [strip pair$r $j] 0] - 0.115}]
            set x2 [expr {[lindex [strip pair$r [expr {$j + 1}]] 0] + 0.115}]
            rect m1 $x1 [expr {$yp - 0.115 * $s}] $x2 [expr {$y + 1.0 * $s}]
            continue
        }
        set net [dict get {A inp B inn} $c]
        if {$r == 0 && $s == 1} {
            set yt [expr {$yp + [dict get $pad_reach [expr {$net eq "inp" ? "inner" : "outer"}]]}]
        } elseif {$r == 1 && $s == -1} {
            set yt [expr {$yp - [dict get $pad_reach [expr {$net eq "inn" ? "inner" : "outer"}]]}]
        } else {
            set yt [expr {$pair_centre + ($net eq "inp" ? 0.3 : -0.3)}]
        }
        vbar m1 $x $yp $yt 0.32
        via via1 $x $yt
        lappend gate_tracks($yt,$net) $x
    }
}

foreach key [array names gate_tracks] {
    lassign [split $key ,] yt net
    set xs [lsort -real $gate_tracks($key)]
    if {$net eq "inp"} {
        hbar m2 $yt [expr {-$in_strap}] [expr {[lindex $xs end] + 0.16}] 0.2
        via via2 [expr {-$in_strap}] $yt
    } else {
        hbar m2 $yt [expr {[lindex $xs 0] - 0.16}] $in_strap 0.2
        via via2 $in_strap $yt
    }
}

foreach s {-1 1} {
    vbar m3 [expr {$s * $in_strap}] [expr {$pair_bottom + 0.5}] [expr {$pair_top + 0.6}] 0.3
}
tap_rail vdda $pair_top [expr {-$half_width}] $half_width
tap_rail vdda $pair_bottom [expr {-$half_width}] $half_width
vbar m4 0 [expr {$pair_bottom - 0.5}] [expr {$pair_top - 0.5}] 0.4


# ------------------------------------------------------------------------------
# Latch helpers
# ------------------------------------------------------------------------------
# Source of a single-finger device onto the spine on the axis
proc to_spine {name} {
    global dev
    set i [expr {$dev($name,x) < 0 ? 1 : 0}]
    lassign [strip $name $i] x y
    rect m1 0 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}

# Drain of a single-finger device: a metal1 ear out from its outer strip to a
# contact "reach" beyond it, raised or lowered by dy. Returns the contact.
proc drain_out {name reach dy} {
    global dev
    set side [expr {$dev($name,x) < 0 ? -1 : 1}]
    lassign [strip $name [expr {$side < 0 ? 0 : 1}]] x y
    set xv [expr {$x + $side * $reach}]
    rect m1 $x [expr {$y - 0.15}] [expr {$xv + $side * 0.13}] [expr {$y + 0.15}]
    if {$dy != 0} {vbar m1 $xv $y [expr {$y + $dy}] 0.26}
    via via1 $xv [expr {$y + $dy}]
    return [list $xv [expr {$y + $dy}]]
}

# Gate contact on side s, moved by dy along a metal1 stub. Returns the contact.
proc gate_out {name s dy} {
    lassign [pad $name 0 $s] x y
    if {$dy != 0} {vbar m1 $x $y [expr {$y + $dy}] 0.32}
    via via1 $x [expr {$y + $dy}]
    return [list $x [expr {$y + $dy}]]
}

# Metal1 over a gate contact, large enough for the minimum area when unused
proc pad_patch {name s} {
    global dev
    if {$dev($name,pad) > 0.36} return
    lassign [pad $name 0 $s] x y
    set h [expr {$dev($name,pad) / 2.0}]
    set h [expr {max($h, 0.165)}]
    if {$dev($name,turn) eq ""} {
        rect m1 [expr {$x - $h}] [expr {$y - 0.13}] [expr {$x + $h}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]
    }
}

# Metal2 track from a contact to a metal3 bus at x_bus
proc to_bus {point x_bus} {
    global track
    lassign $point x y
    hbar m2 $y $x $x_bus $track
    via via2 $x_bus $y
}

# Cross-coupled quad of single-finger devices: A upper left and lower right,
# B upper right and lower left, sources towards the axis. Drains go to the
# lat bus of their own side, gates (nets listed ul ur ll lr) from the outer
# contact of each row.
proc quad {name type w l dx y1 y2 gates} {
    device ${name}_ul $type $w $l 1 [expr {-$dx}] $y1
    device ${name}_ur $type $w $l 1 $dx $y1
    device ${name}_ll $type $w $l 1 [expr {-$dx}] $y2
    device ${name}_lr $type $w $l 1 $dx $y2
    foreach corner {ul ur ll lr} drain {lat_a lat_b lat_b lat_a} gate $gates {
        set d ${name}_$corner
        set s [expr {[string index $corner 1] eq "l" ? -1 : 1}]
        set row [expr {[string index $corner 0] eq "u" ? 1 : -1}]
        to_spine $d
        foreach side {-1 1} {pad_patch $d $side}
        to_bus [drain_out $d 0.5 0] [bus $drain $s]
        to_bus [gate_out $d $row 0] [bus $gate $s]
    }
}

# ------------------------------------------------------------------------------
# Pull-ups
# ------------------------------------------------------------------------------
# A is xpula (lat_a, gate di_a), B is xpulb
quad pull pfet 3 0.5 0.8 $pull_y1 $pull_y2 {di_a di_b di_b di_a}

# ------------------------------------------------------------------------------
# Cross-coupled PMOS
# ------------------------------------------------------------------------------
# A is xlatpa (lat_a, gate lat_b), B is xlatpb
quad latp pfet 0.5 0.3 0.7 $latp_y1 $latp_y2 {lat_b lat_a lat_a lat_b}
vbar m1 0 [expr {$latp_y2 - 0.8}] $pair_bottom 0.3

# the pair's rail is too far from here for latch-up, so the spine ends on a tap
set y [expr {$latp_y2 - 0.8}]
rect nsubdiff -0.3 [expr {$y - 0.25}] 0.3 [expr {$y + 0.25}]
rect nsubdiffcont -0.1 [expr {$y - 0.085}] 0.1 [expr {$y + 0.085}]
rect li -0.2 [expr {$y - 0.165}] 0.2 [expr {$y + 0.165}]
rect mcon -0.1 [expr {$y - 0.085}] 0.1 [expr {$y + 0.085}]
rect m1 -0.25 [expr {$y - 0.2}] 0.25 [expr {$y + 0.2}]

# ------------------------------------------------------------------------------
# Cross-coupled NMOS and latch tail
# ------------------------------------------------------------------------------
# A is xlatna (lat_a, gate lat_b), B is xlatnb. Their sources form the foot,
# which runs down the axis to xtail2, turned so that both its gate contacts
# sit at the same height on either side of the axis.
quad latn nfet 1 2 1.6 $latn_y1 $latn_y2 {lat_b lat_a lat_a lat_b}

device tail2 nfet 0.42 1 1 0 $tail2_y turn
lassign [strip tail2 0] x foot_y
vbar m1 0 $foot_y [expr {$latn_y1 + 0.15}] 0.3
lassign [strip tail2 1] x source_y
vbar m1 0 $latch_bottom $source_y 0.3
foreach s {-1 1} {via via1 [lindex [pad tail2 0 $s] 0] $tail2_y}
hbar m2 $tail2_y -0.6 0.6 0.26
via via2 0 $tail2_y

# ------------------------------------------------------------------------------
# lat crossing
# ------------------------------------------------------------------------------
# The one place where lat_a and lat_b change sides: two tracks between the
# pull-ups and the vdda rail, each from its inner bus to its outer bus on the
# other side. Turned half a turn about their midpoint, the two tracks exchange
# nets, and vdda tracks at equal distance above and below screen them from
# the rest, so that neither net sees more of its neighbours than the other.
set cross_y [expr {$pull_y1 + 3.52}]
hbar m2 [expr {$cross_y + 0.3}] [bus lat_a -1] [bus lat_a 1] $track
via via2 [bus lat_a -1] [expr {$cross_y + 0.3}]
via via2 [bus lat_a 1] [expr {$cross_y + 0.3}]
hbar m2 [expr {$cross_y - 0.3}] [bus lat_b -1] [bus lat_b 1] $track
via via2 [bus lat_b -1] [expr {$cross_y - 0.3}]
via via2 [bus lat_b 1] [expr {$cross_y - 0.3}]
foreach dy {-0.9 0.9} {
    hbar m2 [expr {$cross_y + $dy}] [expr {-$lat_outer - 0.5}] [expr {$lat_outer + 0.5}] $track
    via via1 0 [expr {$cross_y + $dy}]
}
foreach net {lat_a lat_b} {
    foreach s {-1 1} {
        vbar m3 [bus $net $s] [expr {$latn_y2 - 1.0}] [expr {$cross_y + 1.0}] $bus
    }
}
tap_rail vssa $latch_bottom [expr {-$half_width}] $half_width

# ------------------------------------------------------------------------------
# Output stages
# ------------------------------------------------------------------------------
# Each side holds its inverter and its NOR gate, turned so that the strips run
# across the column, PMOS just above the well edge and NMOS just below, so
# that lat_a and lat_b stay short. The supplies come down from the rails
# instead. The two NOR PMOS share their middle strip.
set x_lat  7.96    ;# inverter input line
set x_inv  8.7
set x_in   10.14   ;# NOR input from the other side, metal3
set x_nor2 10.625
set x_out  11.3    ;# NOR output, metal3
set x_nor1 12.2
set x_rst  12.9    ;# inverter output on to the NOR gates
foreach {s side lat inv out in} {-1 a lat_a reset outp outn 1 b lat_b set outn outp} {
    device invp_$side pfet 0.84 0.15 1 [expr {$s * $x_inv}] $side_p_y turn
    device invn_$side nfet 0.42 0.15 1 [expr {$s * $x_inv}] $side_n_y turn
    device norp_$side pfet 1.68 0.15 2 [expr {$s * $x_out}] $side_p_y [expr {$s < 0 ? "turn" : "mirror"}]
    device norn1_$side nfet 0.42 0.15 1 [expr {$s * $x_nor1}] $side_n_y turn
    device norn2_$side nfet 0.42 0.15 1 [expr {$s * $x_nor2}] $side_n_y turn

    # supplies
    vbar m1 [expr {$s * $x_inv}] [lindex [strip invp_$side 0] 1] $pair_bottom 0.3
    vbar m1 [expr {$s * $x_out}] [lindex [strip norp_$side 0] 1] $pair_bottom 0.6
    foreach name [list invn_$side norn1_$side norn2_$side] {
        vbar m1 $dev($name,x) $latch_bottom [lindex [strip $name 1] 1] 0.3
    }

    # lat_a or lat_b from its bus into the inverter
    set x [expr {$s * $x_lat}]
    lassign [pad invn_$side 0 [expr {-$s}]] xn yn
    vbar m1 $x $side_n_y $side_p_y 0.26
    hbar m1 $side_n_y $xn $x 0.32
    set y [lindex [pad latp_l[expr {$s < 0 ? "l" : "r"}] 0 -1] 1]
    hbar m2 $y [bus $lat $s] $x $track
    via via1 $x $y
    pad_patch invp_$side $s
    pad_patch invn_$side $s

    # inverter output to both NOR gates of its side, round the outer edge
    set x [expr {$s * $x_inv}]
    vbar m1 $x [lindex [strip invn_$side 0] 1] [lindex [strip invp_$side 1] 1] 0.3
    set y [expr {$side_p_y - 0.9}]
    via via1 $x $y
    hbar m2 $y $x [expr {$s * $x_rst}] $track
    via via1 [expr {$s * $x_rst}] $y
    vbar m1 [expr {$s * $x_rst}] $side_n_y [expr {$side_p_y + 0.24}] 0.26
    lassign [pad norp_$side 0 [pad_side 0]] xp yp
    hbar m1 $yp $xp [expr {$s * $x_rst}] 0.32
    lassign [pad norn1_$side 0 $s] xp yp
    hbar m1 $yp $xp [expr {$s * $x_rst}] 0.32
    pad_patch norn1_$side [expr {-$s}]

    # NOR output down to its track
    set y [expr {$side_n_y + 0.7}]
    foreach name [list norn1_$side norn2_$side] {
        vbar m1 $dev($name,x) [lindex [strip $name 0] 1] $y 0.3
    }
    hbar m1 $y [expr {$s * $x_nor2}] [expr {$s * $x_nor1}] 0.3
    vbar m1 [expr {$s * $x_out}] $y [lindex [strip norp_$side 2] 1] 0.3
    stack [expr {$s * $x_out}] $y 3
    set y_track [expr {$out eq "outp" ? $outp_y : $outn_y}]
    vbar m3 [expr {$s * $x_out}] $y_track $y $bus
    via via2 [expr {$s * $x_out}] $y_track

    # input from the other side's output
    set x [expr {$s * $x_in}]
    stack $x $side_n_y 3
    stack $x [expr {$side_p_y - 0.24}] 3
    pad_patch norn2_$side $s
    set y_track [expr {$in eq "outp" ? $outp_y : $outn_y}]
    vbar m3 $x $y_track [expr {$side_p_y - 0.24}] $bus
    via via2 $x $y_track
}
hbar m2 $outp_y [expr {-$half_width}] [expr {$x_in + 0.2}] $track
hbar m2 $outn_y [expr {-$x_in - 0.2}] $half_width $track

# ------------------------------------------------------------------------------
# Clock buffer and tails
# ------------------------------------------------------------------------------
# Three turned inverters in a row, NMOS under the vssa rail and PMOS over the
# clock's vdda rail, inputs on the left gate contacts. clk_buf leaves on the
# axis for xtail2. clk_bar runs between the rows to both reset switches and
# drops on either side of the axis to xtail1, which sits under the rail.
set clock_hi [expr {$clock_n_y - 0.75}]
set clock_lo [expr {$clock_n_y - 1.25}]
foreach {name x wn wp} {clk1 -2.8 0.42 0.84 clk2 0 1 2 clk3 3.2 1 2} {
    device ${name}n nfet $wn 0.15 1 $x $clock_n_y turn
    device ${name}p pfet $wp 0.15 1 $x $clock_p_y turn
    vbar m1 $x [lindex [strip ${name}n 0] 1] $latch_bottom 0.3
    vbar m1 $x $clock_vdda [lindex [strip ${name}p 1] 1] 0.3
    vbar m1 $x [lindex [strip ${name}p 0] 1] [lindex [strip ${name}n 1] 1] 0.3
    lassign [pad ${name}p 0 -1] xp yp
    lassign [pad ${name}n 0 -1] xn yn
    vbar m1 $xp $yp $yn 0.26
    hbar m1 $yn $xp $xn 0.32
    set input($name) $xp
    pad_patch ${name}p 1
    pad_patch ${name}n 1
}
via via1 -2.8 $clock_lo
via via1 $input(clk2) $clock_lo
hbar m2 $clock_lo -2.8 $input(clk2) $track
stack 0 $clock_lo 3
via via1 $input(clk3) $clock_lo
hbar m2 $clock_lo 0 $input(clk3) $track
vbar m3 0 $clock_lo $tail2_y $bus
via via1 3.2 $clock_hi

foreach {s name} {-1 rsta 1 rstb} {
    set x [expr {$s * $di_inner}]
    device $name nfet 0.42 0.15 1 $x $clock_n_y turn
    vbar m1 $x [lindex [strip $name 0] 1] $latch_bottom 0.3
    lassign [strip $name 1] x y
    stack $x $y 3
    lassign [pad $name 0 [expr {-$s}]] xp yp
    vbar m1 $xp $yp $clock_hi 0.26
    via via1 $xp $clock_hi
    pad_patch $name $s
}
hbar m2 $clock_hi [expr {-$di_inner + 0.485}] [expr {$di_inner - 0.485}] $track

device tail1 pfet 2 0.5 1 0 $tail1_y turn
vbar m1 0 [lindex [strip tail1 0] 1] $clock_vdda 0.6
lassign [strip tail1 1] x tail_y
stack 0 $tail_y 4
foreach s {-1 1} {
    lassign [pad tail1 0 $s] xp yp
    set y [expr {$yp + 0.05}]
    via via1 $xp $y
    hbar m2 $y $xp [expr {$s * 2.0}] $track
    via via2 [expr {$s * 2.0}] $y
    via via2 [expr {$s * 2.0}] $clock_hi
    vbar m3 [expr {$s * 2.0}] $y $clock_hi $bus
}
tap_rail vdda $clock_vdda [expr {-$half_width}] $half_width

# ------------------------------------------------------------------------------
# Wells, long wires and supplies
# ------------------------------------------------------------------------------
rect nwell [expr {-$half_width}] $well_edge $half_width [expr {$pair_top + 0.6}]
rect nwell [expr {-$half_width}] [expr {$tail1_y - 0.8}] $half_width $clock_well
vbar m4 0 $tail_y [expr {$pair_top - 0.5}] 0.4
foreach s {-1 1} {
    vbar m3 [expr {$s * $di_inner}] [expr {$clock_n_y - 0.42}] [expr {$pair_top - 0.5}] $bus
    vbar m3 [expr {$s * $di_outer}] [expr {$pull_y2 - 2.0}] [expr {$pair_top - 0.5}] $bus
    set x [expr {$s * ($half_width - 0.3)}]
    vbar m4 $x [expr {$clock_vdda - 0.3}] [expr {$pair_top + 0.3}] 0.6
    foreach y [list $clock_vdda $pair_bottom $pair_top] {stack $x $y 4}
}

# ------------------------------------------------------------------------------
# Inner net labels
# ------------------------------------------------------------------------------
foreach net {lat_a lat_b di_a di_b} {
    set x [bus $net [expr {$net in {lat_a di_a} ? -1 : 1}]]
    set y [expr {$net in {lat_a lat_b} ? $pull_y1 : $pull_y2}]
    box [format %.3fum [expr {$x - 0.2}]] [format %.3fum $y] [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y + 0.4}]]
    label $net c m3
}
box 0 [format %.3fum $tail2_y] 0 [format %.3fum $tail2_y]
label clk_buf c m2
box 0 [format %.3fum [expr {$pair_top - 1}]] 0 [format %.3fum [expr {$pair_top - 1}]]
label tail c m4

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Labels are made ports in the schematic's order.
proc port_label {name layer x1 y1 x2 y2} {
    global port_index
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make [incr port_index]
}

set port_index 0
foreach {s name} {-1 inp 1 inn} {
    set x [expr {$s * $in_strap}]
    port_label $name m3 [expr {$x - 0.15}] [expr {$pair_top + 0.2}] [expr {$x + 0.15}] [expr {$pair_top + 0.6}]
}
vbar m3 $input(clk1) 0 [expr {$clock_p_y + 0.5}] $bus
stack $input(clk1) [expr {$clock_p_y + 0.5}] 3
port_label clk m3 [expr {$input(clk1) - 0.2}] 0 [expr {$input(clk1) + 0.2}] 0.4
port_label outp m2 [expr {-$half_width}] [expr {$outp_y - 0.15}] [expr {0.4 - $half_width}] [expr {$outp_y + 0.15}]
port_label outn m2 [expr {$half_width - 0.4}] [expr {$outn_y - 0.15}] $half_width [expr {$outn_y + 0.15}]
port_label vdda m1 [expr {-$half_width}] [expr {$pair_top - 0.24}] [expr {0.4 - $half_width}] [expr {$pair_top + 0.24}]
port_label vssa m1 [expr {-$half_width}] [expr {$latch_bottom - 0.24}] [expr {0.4 - $half_width}] [expr {$latch_bottom + 0.24}]

gds write sar_comparator.gds
quit -noprompt
