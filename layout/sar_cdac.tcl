# ------------------------------------------------------------------------------
# sar_cdac.tcl  Common-centroid MIM array of the C-DAC
# ------------------------------------------------------------------------------
# Run in build/layout with Magic in batch (make layout). Writes sar_cdac.gds.

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Plate of every grid cell, top row first; d is a dummy. A row of dummies
# separates the quadrants, so that no unit has a unit of the other side above
# or below it. The lower-left and upper-right quadrants hold top_p, the other
# two top_n, and plates p0 and n0 sit in the middle row at the axis. Cells of
# one plate pair off through the grid centre, and each top_n cell mirrors the
# top_p cell of its plate about the vertical axis.
set placement {
    5656565665656565
    6364636446364636
    5656565665656565
    6461646226461646
    5656565665656565
    6364636446364636
    5656565665656565
    6462646dd6462646
    ddddddd00ddddddd
    6462646dd6462646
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
# vertical axis. Plates p0 and n0 face the other way to keep their capm within
# half a pitch of the centre.
set columns   16
set rows      17
set middle    8
set pitch_x   9.0     ;# capm.11, 1.34 um from capm to the next unit's metal3
set pitch_y   7.54    ;# capm.11 again, across the rows
set gap       1.14    ;# between the metal3 of two units, both ways
set cap_x     -0.73   ;# capm centre
set via_x     2.69    ;# bottom-plate via2, 0.28 um clear of capm
set m3_half   {3.93 3.2}
set plates    {6 5 4 3 2 1 0}
set weight    {6 64 5 32 4 16 3 8 2 4 1 2 0 1}
set centre    {{7 8} {8 8}}
set spares    {{7 7} {8 7} {7 9} {8 9}}

set bar_half    1.0   ;# metal4 bar joining top plates down a column
set strap_half  0.32  ;# metal4 strap in the gap between two rows
set strap_end   0.45  ;# strap end inside the array, short of the cell edge
set via4_size   1.18
set track_pitch 0.6   ;# metal2 bottom-plate tracks under a row
set track_width 0.3
set via2_size   0.28
set bus_pitch   0.8   ;# metal3 bus outside the ring
set bus_width   0.4
set bus_gap     1.5   ;# from the ring's metal3
set exit_rise   3.7   ;# top-plate ports above the top ring row

set dummy_top   {0.945 2.075}   ;# top-plate metal4 of a dummy, narrowed
set guard_m3    0.74            ;# metal3 past the capm side, 0.4 um (met3.3d) from the next unit
set guard_m4    {-4.45 -3.935}  ;# metal4 guard, 0.4 um (met4.5b) from the top plate
set guard_via   {-4.35 -4.03}

# The guards of p0 and n0 face each other across the axis and need 0.4 um
# between them, so each of the two cells moves out by half the shortfall.
set centre_shift [expr {(2 * $guard_m3 + 0.4 - $gap) / 2}]

# ------------------------------------------------------------------------------
# Table checks
# ------------------------------------------------------------------------------
proc fail {message} {
    puts stderr "sar_cdac.tcl: $message"
    exit 1
}

if {[llength $placement] != $rows} {fail "placement has [llength $placement] rows"}
foreach row $placement {
    if {![regexp {^[0-6d]{16}$} $row]} {fail "bad placement row $row"}
}

proc plate {c r} {
    global placement rows
    return [string index [lindex $placement [expr {$rows - 1 - $r}]] $c]
}

# p, n, or d for a dummy (ring and grid)
proc side_of {c r} {
    global columns rows middle
    if {$c < 0 || $r < 0 || $c >= $columns || $r >= $rows} {return d}
    if {[plate $c $r] eq "d"} {return d}
    if {$r == $middle} {return [expr {$c < $columns / 2 ? "p" : "n"}]}
    if {($c < $columns / 2) == ($r < $middle)} {return p}
    return n
}

proc net_of {c r} {
    if {[side_of $c $r] eq "d"} {return vssa}
    return b[side_of $c $r][plate $c $r]
}

foreach s {p n} {
    foreach k $plates {set count($s$k) 0}
}
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set s [side_of $c $r]
        if {$s ne "d"} {
            incr count($s[plate $c $r])
            foreach v [list [expr {$r - 1}] [expr {$r + 1}]] {
                if {[side_of $c $v] ni [list $s d]} {fail "unit at $c $r meets the other side at $c $v"}
            }
        } elseif {$r != $middle && [lsearch $spares [list $c $r]] < 0} {
            fail "dummy at $c $r, off the middle row and the spares"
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
proc cy {r} {global pitch_y; return [expr {$r * $pitch_y}]}

# -1 left of the vertical axis, 1 right of it
proc half {c} {global columns; return [expr {$c < $columns / 2 ? -1 : 1}]}

# 1 for a unit drawn as generated, -1 for a mirrored one
proc face {c r} {
    global centre
    if {[lsearch $centre [list $c $r]] >= 0} {return [half $c]}
    return [expr {-[half $c]}]
}

# x of a cell centre
proc cx {c {r ""}} {
    global pitch_x centre centre_shift
    set x [expr {$c * $pitch_x}]
    if {[lsearch $centre [list $c $r]] >= 0} {set x [expr {$x + [half $c] * $centre_shift}]}
    return $x
}

# x of a point given in the unit's own coordinates
proc gx {c r u} {return [expr {[cx $c $r] + [face $c $r] * $u}]}

# metal3 gap from the unit to its neighbour on the east (1) or west (-1)
proc side_gap {c r dir} {
    global m3_half
    set h [lindex $m3_half 0]
    return [expr {abs([cx [expr {$c + $dir}] $r] - [cx $c $r]) - 2 * $h}]
}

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

# rectangle in the unit's own coordinates
proc urect {layer c r u1 v1 u2 v2} {
    rect $layer [gx $c $r $u1] [expr {[cy $r] + $v1}] [gx $c $r $u2] [expr {[cy $r] + $v2}]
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
    device $name [cx $c $r] [cy $r] $m3_half [expr {[face $c $r] < 0}] w 6 l 6 {*}$args
}

# Metal5 pad on a via4 at x, y
proc drop {x y} {
    global via4_size
    square via4 $x $y $via4_size
    square m5 $x $y 1.6
}

drc off
load sar_cdac
edit

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# The top-plate contact of a dummy is narrowed to its strip side (ccov) to
# keep vssa metal away from the straps, which would add to C_p.
set dummy 0
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set s [side_of $c $r]
        if {$s ne "d"} {
            set k [plate $c $r]
            if {![info exists next($s$k)]} {set next($s$k) 0}
            unit c$s${k}_$next($s$k) $c $r
            incr next($s$k)
        } else {
            unit cd_$dummy $c $r ccov -20
            incr dummy
        }
    }
}

# ------------------------------------------------------------------------------
# Top plates
# ------------------------------------------------------------------------------
# Every unit has a metal4 bar over its capm to the middle of the gaps above
# and below it, and a metal4 strap over its own half of each of those gaps.
# Where two units of one side share a gap their halves form one strap. The
# straps run on over the column gaps to the ring, and stop short of the axis
# to leave room for the top_n crossing. Neither side meets the other across a
# row gap.
proc strap_at {c r s} {
    set below [side_of $c $r]
    set above [side_of $c [expr {$r + 1}]]
    return [expr {($below eq $s || $above eq $s) && $below in [list $s d] && $above in [list $s d]}]
}

# x range of the cell whose unit borders the gap above row r at column c
proc strap_piece {c r s} {
    global pitch_x
    set v $r
    if {[side_of $c $r] ne $s} {set v [expr {$r + 1}]}
    set x [cx $c $v]
    return [list [expr {$x - $pitch_x / 2}] [expr {$x + $pitch_x / 2}]]
}

set ring_left  [expr {[cx -1] + [lindex $m3_half 0]}]
set ring_right [expr {[cx $columns] - [lindex $m3_half 0]}]
for {set r -1} {$r < $rows} {incr r} {
    set y [expr {[cy $r] + $pitch_y / 2}]
    foreach s {p n} {
        set start ""
        for {set c 0} {$c <= $columns} {incr c} {
            set here [expr {$c < $columns && [strap_at $c $r $s]}]
            if {$here && $start eq ""} {set start $c}
            if {$here || $start eq ""} continue

            set x1 [expr {$start == 0 ? $ring_left : [lindex [strap_piece $start $r $s] 0] + $strap_end}]
            set x2 [expr {$c == $columns ? $ring_right : [lindex [strap_piece [expr {$c - 1}] $r $s] 1] - $strap_end}]
            for {set k $start} {$k < $c} {incr k} {
                lassign [strap_piece $k $r $s] a b
                set lo [expr {[side_of $k $r] eq $s ? $y - $strap_half : $y}]
                set hi [expr {[side_of $k [expr {$r + 1}]] eq $s ? $y + $strap_half : $y}]
                rect m4 [expr {max($a, $x1)}] $lo [expr {min($b, $x2)}] $hi
            }
            set start ""
        }
    }
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {[side_of $c $r] eq "d"} continue
        set x [gx $c $r $cap_x]
        set up   [expr {$pitch_y / 2 + ([side_of $c [expr {$r + 1}]] eq "d" ? 0 : $strap_half)}]
        set down [expr {$pitch_y / 2 + ([side_of $c [expr {$r - 1}]] eq "d" ? 0 : $strap_half)}]
        rect m4 [expr {$x - $bar_half}] [expr {[cy $r] - $down}] \
            [expr {$x + $bar_half}] [expr {[cy $r] + $up}]
    }
}

# Crossing of the axis above the middle row. top_n leaves n0's strap on a
# metal4 line up the axis to the strap of its upper quadrant. top_p leaves the
# bar of p0 on metal5 and runs over the two spares to the bar of its upper
# quadrant, crossing the top_n line once.
set axis     [expr {($columns / 2 - 0.5) * $pitch_x}]
set gap_low  [expr {[cy $middle] + $pitch_y / 2}]
set gap_high [expr {[cy [expr {$middle + 1}]] + $pitch_y / 2}]
set line_x1  [expr {$axis - 0.15}]
set line_x2  [expr {$axis + 0.15}]
rect m4 $line_x1 [expr {$gap_low - $strap_half}] $line_x2 [expr {$gap_high + $strap_half}]
rect m4 $line_x1 [expr {$gap_low - $strap_half}] \
    [expr {[lindex [strap_piece 8 $middle n] 0] + $strap_end}] $gap_low
rect m4 [expr {[lindex [strap_piece 7 [expr {$middle + 1}] n] 1] - $strap_end}] \
    $gap_high $line_x2 [expr {$gap_high + $strap_half}]

set from_x [gx 7 $middle $cap_x]
set from_y $gap_low
set to_x   [gx 8 [expr {$middle + 2}] $cap_x]
set to_y   $gap_high
set run_y  [cy [expr {$middle + 1}]]
drop $from_x $from_y
drop $to_x $to_y
rect m5 [expr {$from_x - 0.8}] $from_y [expr {$from_x + 0.8}] [expr {$run_y + 0.8}]
rect m5 [expr {$from_x - 0.8}] [expr {$run_y - 0.8}] [expr {$to_x + 0.8}] [expr {$run_y + 0.8}]
rect m5 [expr {$to_x - 0.8}] [expr {$run_y - 0.8}] [expr {$to_x + 0.8}] $to_y

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------
# Every dummy joins its top plate to its bottom-plate strip. The ring carries
# a metal4 band all round, and the middle row one on each side of p0 and n0,
# which also screens the straps of top_p from those of top_n.
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        if {[side_of $c $r] ne "d"} continue
        rect m4 [gx $c $r 1.9] [expr {[cy $r] - 1.0}] [gx $c $r 3.91] [expr {[cy $r] + 1.0}]
    }
}

foreach r [list -1 $rows] {
    rect m4 [expr {[cx -1] - 3.535}] [expr {[cy $r] - 1.0}] \
        [expr {[cx $columns] + 3.535}] [expr {[cy $r] + 1.0}]
}
rect m4 [expr {[cx -1] - 3.535}] [expr {[cy $middle] - 1.0}] \
    [gx 6 $middle 3.91] [expr {[cy $middle] + 1.0}]
rect m4 [gx 9 $middle 3.91] [expr {[cy $middle] - 1.0}] \
    [expr {[cx $columns] + 3.535}] [expr {[cy $middle] + 1.0}]
foreach c [list -1 $columns] {
    rect m4 [gx $c 0 [lindex $dummy_top 0]] [cy -1] [gx $c 0 [lindex $dummy_top 1]] [cy $rows]
}

# ------------------------------------------------------------------------------
# Bottom plates
# ------------------------------------------------------------------------------
# Each half row has one metal2 track per net under its units, within the
# units' metal3. Tracks leave through the ring to a metal3 bus that wraps the
# sides and the bottom; a vssa track ends on the ring cell instead.
set bus_nets {}
foreach s {p n} {foreach k $plates {lappend bus_nets b$s$k}}
set bus_inner_l [expr {[cx -1] - [lindex $m3_half 0] - $bus_gap - $bus_width / 2}]
set bus_inner_r [expr {[cx $columns] + [lindex $m3_half 0] + $bus_gap + $bus_width / 2}]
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

for {set r 0} {$r < $rows} {incr r} {
    foreach dir {-1 1} {
        set cells {}
        for {set c 0} {$c < $columns} {incr c} {
            if {[half $c] == $dir} {lappend cells $c}
        }
        set nets {}
        foreach net [concat $bus_nets vssa] {
            foreach c $cells {
                if {[net_of $c $r] eq $net} {lappend nets $net; break}
            }
        }
        set n [llength $nets]
        set edge [expr {$dir < 0 ? -1 : $columns}]
        for {set k 0} {$k < $n} {incr k} {
            set net [lindex $nets $k]
            set y [expr {[cy $r] + ($k - ($n - 1) / 2.0) * $track_pitch}]
            set far ""
            foreach c $cells {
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
# Unit surroundings
# ------------------------------------------------------------------------------
# Every unit of the grid, dummies included, has a metal2 line of its own
# bottom plate above and below the tracks under it, so no track sees a strap.
# Every plate unit also has metal1 under its half of each gap, tied to its own
# bottom plate, and a metal4 guard on the capm side of its top plate, so the
# top plate faces its own bottom plate on both sides. The fringe field of the
# top-plate metal then ends on the unit's own plates whatever its neighbours.
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set h [lindex $m3_half 0]
        set east [expr {$h + [side_gap $c $r [face $c $r]] / 2 - 0.07}]
        set west [expr {-$h - [side_gap $c $r [expr {-[face $c $r]}]] / 2 + 0.07}]
        set north [expr {$pitch_y / 2 - 0.07}]

        # lines beside the tracks
        foreach v {1 -1} {
            urect m2   $c $r $west [expr {$v * 2.45}] $east [expr {$v * 2.92}]
            urect via2 $c $r 2.55 [expr {$v * 2.61}] 2.83 [expr {$v * 2.89}]
        }
        if {[side_of $c $r] eq "d"} continue

        # gap shield
        urect via1 $c $r 2.0 2.62 2.26 2.88
        urect m1   $c $r $west 2.55 $east $north
        urect m1   $c $r $west [expr {-$north}] $east -2.97
        urect m1   $c $r $west [expr {-$north}] -3.7 $north
        urect m1   $c $r 3.7 [expr {-$north}] $east $north

        # guard
        urect m3   $c $r [expr {-$h - $guard_m3}] -3.2 -$h 3.2
        urect via3 $c $r [lindex $guard_via 0] -2.9 [lindex $guard_via 1] 2.9
        urect m4   $c $r [lindex $guard_m4 0] -3.14 [lindex $guard_m4 1] 3.14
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
set top [expr {$rows - 1}]
set exit_y [expr {[cy $rows] + $exit_rise}]
foreach {name c} {top_p 8 top_n 7} {
    set x [gx $c $top $cap_x]
    set y [expr {[cy $top] - $pitch_y / 2}]
    drop $x $y
    rect m5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] $exit_y
    port_label $name m5 [expr {$x - 0.8}] [expr {$exit_y - 1.0}] [expr {$x + 0.8}] $exit_y
}
foreach net $bus_nets {
    set x [expr {$axis + ([lsearch $bus_nets $net] - 6.5) * 6.0}]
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
