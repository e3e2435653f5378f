# ------------------------------------------------------------------------------
# sar_cdac.tcl  Common-centroid MIM array of the C-DAC
# ------------------------------------------------------------------------------
# Run in build/layout with Magic in batch (make layout). Writes sar_cdac.gds.

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Plate of every grid cell, top row first; s is a spare. The lower-left and
# upper-right quadrants hold top_p, the other two top_n. Cells of one plate
# pair off through the grid centre, and each top_n cell mirrors the top_p cell
# of its plate about the vertical axis.
set placement {
    5656565665656565
    6364636446364636
    5656565665656565
    6461646226461646
    5656565665656565
    6364636446364636
    5656565665656565
    6462646ss6462646
    6462646006462646
    5656565665656565
    6364636446364636
    5656565665656565
    6461646226461646
    5656565665656565
    6364636446364636
    5656565665656565
}

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------
# The generator's unit is asymmetric: capm sits 0.73 um west of the cell
# centre and the bottom-plate contact strip (metal4 over via3) runs along the
# east edge. Cells of the right half are mirrored, so every strip faces the
# vertical axis and the strips of both sides stand between the top plates of
# top_p and top_n. The centre group faces the other way: the spares' capm
# sides meet at the axis and leave room for the crossing of the top plates,
# and plates p0 and n0 keep their capm within half a pitch of the centre.
set side      16
set pitch_x   9.0     ;# capm.11, 1.34 um from capm to the next unit's metal3
set pitch_y   7.54    ;# capm.11 again, across the rows
set cap_x     -0.73   ;# capm centre
set via_x     2.69    ;# bottom-plate via2, 0.28 um clear of capm
set m3_half   {3.93 3.2}
set plates    {6 5 4 3 2 1 0}
set weight    {6 64 5 32 4 16 3 8 2 4 1 2 0 1}
set spares    {{7 8} {8 8}}
set centre    {{7 7} {8 7} {7 8} {8 8}}

set bar_half    1.0   ;# metal4 bar joining top plates down a column
set strap_half  0.32  ;# metal4 strap in the gap between two rows
set screen_half 0.15  ;# vssa metal4 between the quadrant rows
set via4_size   1.18
set track_pitch 0.6   ;# metal2 bottom-plate tracks under a row
set track_width 0.3
set via2_size   0.28
set bus_pitch   0.8   ;# metal3 bus outside the ring
set bus_width   0.4
set bus_gap     1.5   ;# from the ring's metal3
set exit_rise   3.7   ;# top-plate ports above the top ring row

# ------------------------------------------------------------------------------
# Table checks
# ------------------------------------------------------------------------------
proc fail {message} {
    puts stderr "sar_cdac.tcl: $message"
    exit 1
}

if {[llength $placement] != $side} {fail "placement has [llength $placement] rows"}
foreach row $placement {
    if {![regexp {^[0-6s]{16}$} $row]} {fail "bad placement row $row"}
}

proc plate {c r} {
    global placement side
    return [string index [lindex $placement [expr {$side - 1 - $r}]] $c]
}

# p, n, or d for a dummy (ring and spares)
proc side_of {c r} {
    global side
    if {$c < 0 || $r < 0 || $c >= $side || $r >= $side} {return d}
    if {[plate $c $r] eq "s"} {return d}
    if {($c < $side / 2) == ($r < $side / 2)} {return p}
    return n
}

proc net_of {c r} {
    if {[side_of $c $r] eq "d"} {return vssa}
    return b[side_of $c $r][plate $c $r]
}

foreach s {p n} {
    foreach k $plates {set count($s$k) 0}
}
for {set c 0} {$c < $side} {incr c} {
    for {set r 0} {$r < $side} {incr r} {
        if {[side_of $c $r] ne "d"} {incr count([side_of $c $r][plate $c $r])}
        if {[plate $c $r] eq "s" && [lsearch $spares [list $c $r]] < 0} {
            fail "spare at $c $r, off the centre group"
        }
    }
}
foreach s {p n} {
    foreach {k n} $weight {
        if {$count($s$k) != $n} {fail "plate $s$k has $count($s$k) units, not $n"}
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc cx {c} {global pitch_x; return [expr {$c * $pitch_x}]}
proc cy {r} {global pitch_y; return [expr {$r * $pitch_y}]}

# -1 left of the vertical axis, 1 right of it
proc half {c} {global side; return [expr {$c < $side / 2 ? -1 : 1}]}

# 1 for a unit drawn as generated, -1 for a mirrored one
proc face {c r} {
    global centre
    if {[lsearch $centre [list $c $r]] >= 0} {return [half $c]}
    return [expr {-[half $c]}]
}

# x of a point given in the unit's own coordinates
proc gx {c r u} {return [expr {[cx $c] + [face $c $r] * $u}]}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Places one generator cell centred on x y. The generator puts the cell's
# lower-left corner on the box, and sideways keeps the centre.
proc device {name x y half mirror args} {
    lassign $half hx hy
    set xa [format %.3fum [expr {$x - $hx}]]
    set ya [format %.3fum [expr {$y - $hy}]]
    box $xa $ya $xa $ya
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$args
    select cell $name
    if {$mirror} {sideways}
    select clear
}

proc unit {name c r args} {
    global m3_half
    device $name [cx $c] [cy $r] $m3_half [expr {[face $c $r] < 0}] w 6 l 6 {*}$args
}

drc off
load sar_cdac
edit

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
set narrow [concat $spares [list [list 7 $side] [list 8 $side]]]
set dummy 0
for {set r -1} {$r <= $side} {incr r} {
    for {set c -1} {$c <= $side} {incr c} {
        set s [side_of $c $r]
        if {$s ne "d"} {
            set k [plate $c $r]
            if {![info exists next($s$k)]} {set next($s$k) 0}
            unit c$s${k}_$next($s$k) $c $r
            incr next($s$k)
        } elseif {[lsearch $narrow [list $c $r]] >= 0} {
            # contact narrowed to the outer side to free metal4 for a top plate
            unit cd_$dummy $c $r ccov -20
            incr dummy
        } else {
            unit cd_$dummy $c $r
            incr dummy
        }
    }
}

# ------------------------------------------------------------------------------
# Top plates
# ------------------------------------------------------------------------------
# Metal4 bars join the top plates of each side down a column, and metal4
# straps in every gap between two rows of one side join the bars. Both stay
# off the bottom-plate strips, and only the crossing and the ports use metal5.
for {set c 0} {$c < $side} {incr c} {
    set x [gx $c 0 $cap_x]
    foreach s {p n} {
        set start ""
        for {set r 0} {$r <= $side} {incr r} {
            set here [expr {$r < $side && [side_of $c $r] eq $s}]
            if {$here && $start eq ""} {set start $r}
            if {!$here && $start ne ""} {
                if {$r - 1 > $start} {
                    rect m4 [expr {$x - $bar_half}] [cy $start] \
                        [expr {$x + $bar_half}] [cy [expr {$r - 1}]]
                }
                set start ""
            }
        }
    }
}

for {set r 0} {$r < $side - 1} {incr r} {
    set y [expr {[cy $r] + $pitch_y / 2}]
    foreach s {p n} {
        set start ""
        for {set c 0} {$c <= $side} {incr c} {
            set here [expr {$c < $side && [side_of $c $r] eq $s
                            && [side_of $c [expr {$r + 1}]] eq $s}]
            if {$here && $start eq ""} {set start $c}
            if {!$here && $start ne ""} {
                set x1 [gx $start $r $cap_x]
                set x2 [gx [expr {$c - 1}] $r $cap_x]
                rect m4 [expr {min($x1, $x2) - $bar_half}] [expr {$y - $strap_half}] \
                    [expr {max($x1, $x2) + $bar_half}] [expr {$y + $strap_half}]
                set start ""
            }
        }
    }
}

# Metal5 pad on a via4 at x, in the gap above row r
proc drop {x r} {
    global pitch_y via4_size
    set y [expr {[cy $r] + $pitch_y / 2}]
    square via4 $x $y $via4_size
    square m5 $x $y 1.6
}

# Crossing of the axis. top_n runs on metal4 from plate n0 up to a band in
# the spare row, across the axis and up into its upper quadrant. top_p leaves
# the bar under plate p0 on metal5, runs up over p0 and along the gaps round
# the right spare to the bar of its upper quadrant above that spare. The two
# cross once, where the top_p line climbs the axis.
set band_lo [expr {[cy 8] - 2.5}]
set band_hi [expr {[cy 8] - 1.5}]
rect m4 [expr {[cx 8] - 1.8}] [cy 7] [expr {[cx 8] - 1.2}] $band_hi
rect m4 [expr {[cx 7] + 1.2}] $band_lo [expr {[cx 8] - 1.2}] $band_hi
rect m4 [expr {[cx 7] + 1.2}] $band_lo [expr {[cx 7] + 1.8}] [cy 9]

set gap_67  [expr {[cy 6] + $pitch_y / 2}]
set gap_89  [expr {[cy 8] + $pitch_y / 2}]
set rise_x1 [expr {[cx 7] + 1.9}]
set rise_x2 [expr {[cx 7] + 3.5}]
set axis_x1 [expr {[cx 7] + 3.95}]
set axis_x2 [expr {[cx 7] + 5.55}]
set jog_lo  [expr {[cy 7] + 3.42}]
set land_x  [expr {[cx 8] - 0.5}]
drop [gx 7 6 $cap_x] 6
rect m5 [gx 7 6 $cap_x] [expr {$gap_67 - 0.8}] $rise_x2 [expr {$gap_67 + 0.8}]
rect m5 $rise_x1 $gap_67 $rise_x2 [expr {$jog_lo + 1.6}]
rect m5 $rise_x1 $jog_lo $axis_x2 [expr {$jog_lo + 1.6}]
rect m5 $axis_x1 $jog_lo $axis_x2 [expr {$gap_89 + 0.8}]
rect m5 $axis_x1 [expr {$gap_89 - 0.8}] [expr {$land_x + 0.8}] [expr {$gap_89 + 0.8}]
rect m4 [expr {$land_x - 0.78}] [expr {$gap_89 - 0.78}] [expr {$land_x + 0.78}] [cy 9]
square via4 $land_x $gap_89 $via4_size

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------
# Every dummy joins its top plate to its bottom-plate strip. The ring carries
# a metal4 band all round, and the spares reach it through their vssa tracks.
for {set r -1} {$r <= $side} {incr r} {
    for {set c -1} {$c <= $side} {incr c} {
        if {[side_of $c $r] ne "d"} continue
        rect m4 [gx $c $r 1.9] [expr {[cy $r] - 1.0}] [gx $c $r 3.91] [expr {[cy $r] + 1.0}]
    }
}

foreach r [list -1 $side] {
    rect m4 [expr {[cx -1] - 3.535}] [expr {[cy $r] - 1.0}] \
        [expr {[cx $side] + 3.535}] [expr {[cy $r] + 1.0}]
}
foreach c [list -1 $side] {
    set x [gx $c 0 $cap_x]
    rect m4 [expr {$x - $bar_half}] [cy -1] [expr {$x + $bar_half}] [cy $side]
}

# A vssa line between the two quadrant rows keeps the top plates of top_p and
# top_n apart where their units meet. Plates p0 and n0 face spares across that
# gap, so the line stops short of the centre columns.
set y [expr {[cy 7] + $pitch_y / 2}]
rect m4 [gx -1 0 $cap_x] [expr {$y - $screen_half}] [expr {[cx 6] + 3.0}] [expr {$y + $screen_half}]
rect m4 [expr {[cx 9] - 3.0}] [expr {$y - $screen_half}] [gx $side 0 $cap_x] [expr {$y + $screen_half}]

# ------------------------------------------------------------------------------
# Bottom plates
# ------------------------------------------------------------------------------
# Each half row has one metal2 track per net under its units, within the
# units' metal3. Tracks leave through the ring to a metal3 bus that wraps the
# sides and the bottom; a vssa track ends on the ring cell instead.
set bus_nets {}
foreach s {p n} {foreach k $plates {lappend bus_nets b$s$k}}
set bus_inner_l [expr {[cx -1] - [lindex $m3_half 0] - $bus_gap - $bus_width / 2}]
set bus_inner_r [expr {[cx $side] + [lindex $m3_half 0] + $bus_gap + $bus_width / 2}]
set bus_inner_b [expr {[cy -1] - [lindex $m3_half 1] - $bus_gap - $bus_width / 2}]

proc bus_x {net dir} {
    global bus_nets bus_pitch bus_inner_l bus_inner_r
    set k [lsearch $bus_nets $net]
    if {$dir < 0} {return [expr {$bus_inner_l - $k * $bus_pitch}]}
    return [expr {$bus_inner_r + $k * $bus_pitch}]
}
proc bus_y {net} {
    global bus_nets bus_pitch bus_inner_b
    return [expr {$bus_inner_b - [lsearch $bus_nets $net] * $bus_pitch}]
}

foreach net $bus_nets {set bus_top($net,-1) ""; set bus_top($net,1) ""}

for {set r 0} {$r < $side} {incr r} {
    foreach dir {-1 1} {
        set columns {}
        for {set c 0} {$c < $side} {incr c} {
            if {[half $c] == $dir} {lappend columns $c}
        }
        set nets {}
        foreach net [concat $bus_nets vssa] {
            foreach c $columns {
                if {[net_of $c $r] eq $net} {lappend nets $net; break}
            }
        }
        set n [llength $nets]
        set edge [expr {$dir < 0 ? -1 : $side}]
        for {set k 0} {$k < $n} {incr k} {
            set net [lindex $nets $k]
            set y [expr {[cy $r] + ($k - ($n - 1) / 2.0) * $track_pitch}]
            set far ""
            foreach c $columns {
                if {[net_of $c $r] ne $net} continue
                set x [gx $c $r $via_x]
                square via2 $x $y $via2_size
                if {$far eq "" || abs($x - [cx $edge]) > abs($far - [cx $edge])} {set far $x}
            }
            if {$net eq "vssa"} {
                set end [gx $edge $r $via_x]
                square via2 $end $y $via2_size
            } else {
                set end [bus_x $net $dir]
                square via2 $end $y $via2_size
                if {$bus_top($net,$dir) eq "" || $y > $bus_top($net,$dir)} {
                    set bus_top($net,$dir) $y
                }
            }
            set reach [expr {$dir * ($via2_size / 2 + 0.2)}]
            rect m2 [expr {$end + $reach}] [expr {$y - $track_width / 2}] \
                [expr {$far - $reach}] [expr {$y + $track_width / 2}]
        }
    }
}

foreach net $bus_nets {
    set y [bus_y $net]
    set h [expr {$bus_width / 2}]
    rect m3 [expr {[bus_x $net -1] - $h}] [expr {$y - $h}] [expr {[bus_x $net 1] + $h}] [expr {$y + $h}]
    foreach dir {-1 1} {
        if {$bus_top($net,$dir) eq ""} continue
        set x [bus_x $net $dir]
        rect m3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$bus_top($net,$dir) + 0.35}]
    }
}

# ------------------------------------------------------------------------------
# Gap shields
# ------------------------------------------------------------------------------
# Metal1 under the gap above each plate unit and under the gap on its capm
# side, tied to the unit's own bottom plate. The top plates' fringe field then
# ends on a plate that moves with the unit instead of on the substrate. A unit
# at the top of its quadrant has no shield above, and p0 and n0, whose capm
# sides face the axis, have none.
proc urect {layer c r u1 v1 u2 v2} {
    rect $layer [gx $c $r $u1] [expr {[cy $r] + $v1}] [gx $c $r $u2] [expr {[cy $r] + $v2}]
}

for {set r 0} {$r < $side} {incr r} {
    for {set c 0} {$c < $side} {incr c} {
        set s [side_of $c $r]
        if {$s eq "d" || [lsearch $centre [list $c $r]] >= 0} continue
        set above [expr {$r + 1 < $side && [side_of $c [expr {$r + 1}]] eq $s}]

        # tap beside the strip, above the row's tracks
        urect via2 $c $r 2.55 2.61 2.83 2.89
        urect m2   $c $r 2.0  2.58 2.88 2.92
        urect via1 $c $r 2.0  2.62 2.26 2.88
        urect m1   $c $r -5.0 2.55 3.86 [expr {$above ? 4.34 : 3.1}]
        urect m1   $c $r -5.0 -3.06 -3.7 3.1
    }
}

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
set exit_y [expr {[cy $side] + $exit_rise}]
foreach {name c} {top_p 8 top_n 7} {
    set x [gx $c 15 $cap_x]
    drop $x 14
    rect m5 [expr {$x - 0.8}] [expr {[cy 14] + $pitch_y / 2}] [expr {$x + 0.8}] $exit_y
    port_label $name m5 [expr {$x - 0.8}] [expr {$exit_y - 1.0}] [expr {$x + 0.8}] $exit_y
}
foreach net $bus_nets {
    set x [expr {([cx 7] + [cx 8]) / 2 + ([lsearch $bus_nets $net] - 6.5) * 6.0}]
    set y [bus_y $net]
    port_label $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# vcm has no device in the array and keeps its port on a pad below the buses.
set y [expr {[bus_y [lindex $bus_nets end]] - 2.0}]
rect m3 [expr {[cx 7] + 4.0}] [expr {$y - 0.5}] [expr {[cx 8] - 4.0}] [expr {$y + 0.5}]
port_label vcm m3 [expr {[cx 7] + 4.0}] [expr {$y - 0.5}] [expr {[cx 8] - 4.0}] [expr {$y + 0.5}]
port_label vssa m4 [expr {[cx -1] - 3.5}] [expr {[cy -1] - 1.0}] [expr {[cx -1] - 1.5}] [expr {[cy -1] + 1.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write sar_cdac.gds
quit -noprompt
