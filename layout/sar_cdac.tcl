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
set term_half {2.43 1.7}
set plates    {6 5 4 3 2 1 0}
set weight    {6 64 5 32 4 16 3 8 2 4 1 2 0 1}
set spares    {{7 8} {8 8}}
set centre    {{7 7} {8 7} {7 8} {8 8}}

set bar_half    1.0   ;# metal4 bar joining top plates down a column
set rail_half   0.8   ;# metal5 rail in the gap between two rows
set via4_size   1.18
set track_pitch 0.6   ;# metal2 bottom-plate tracks under a row
set track_width 0.3
set via2_size   0.28
set bus_pitch   0.8   ;# metal3 bus outside the ring
set bus_width   0.4
set bus_gap     1.5   ;# from the ring's metal3
set term_rise   7.5   ;# termination row above the top ring row
set term_via    4.5   ;# top-plate via4 between the ring and the termination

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
set dummy 0
for {set r -1} {$r <= $side} {incr r} {
    for {set c -1} {$c <= $side} {incr c} {
        set s [side_of $c $r]
        if {$s ne "d"} {
            set k [plate $c $r]
            if {![info exists next($s$k)]} {set next($s$k) 0}
            unit c$s${k}_$next($s$k) $c $r
            incr next($s$k)
        } elseif {[lsearch $spares [list $c $r]] >= 0} {
            # contact narrowed to the outer side to free metal4 for top_n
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
# Metal4 bars join the top plates of each side down a column, and metal5 rails
# in every gap between two rows of one side join the bars. Magic refuses via4
# over the capm contact, so the vias sit on the bars between the units.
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
            if {$here} {
                square via4 [gx $c $r $cap_x] $y $via4_size
                if {$start eq ""} {set start $c}
            }
            if {!$here && $start ne ""} {
                set x1 [gx $start $r $cap_x]
                set x2 [gx [expr {$c - 1}] $r $cap_x]
                rect m5 [expr {min($x1, $x2) - $rail_half}] [expr {$y - $rail_half}] \
                    [expr {max($x1, $x2) + $rail_half}] [expr {$y + $rail_half}]
                set start ""
            }
        }
    }
}

# Crossing over the spares. top_n runs on metal4 from plate n0 up to a band
# low in the spare row, across the axis and up into its upper quadrant. top_p
# runs on metal5 from the rail below plate p0, up the outer side of the left
# spare, across the spares high in the row and up to the first rail of its
# upper quadrant. The two cross once, over the left spare.
set low_lo  [expr {[cy 8] - 3.1}]
set low_hi  [expr {[cy 8] - 2.1}]
set high_lo [expr {[cy 8] + 1.0}]
set high_hi [expr {[cy 8] + 2.6}]
set x9      [gx 9 8 $cap_x]
rect m4 [expr {[cx 8] - 1.8}] [cy 7] [expr {[cx 8] - 1.2}] $low_hi
rect m4 [expr {[cx 7] + 1.2}] $low_lo [expr {[cx 8] - 1.2}] $low_hi
rect m4 [expr {[cx 7] + 1.2}] $low_lo [expr {[cx 7] + 1.8}] [cy 9]
rect m5 [expr {[cx 7] - 3.0}] [expr {[cy 6] + $pitch_y / 2}] [expr {[cx 7] - 1.4}] $high_hi
rect m5 [expr {[cx 7] - 3.0}] $high_lo [expr {$x9 + 0.8}] $high_hi
rect m5 [expr {$x9 - 0.8}] $high_lo [expr {$x9 + 0.8}] [expr {[cy 8] + $pitch_y / 2}]

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------
# Every dummy joins its top plate to its bottom-plate strip. The ring carries
# a metal4 band all round, and the spares reach it through their vssa tracks.
for {set r -1} {$r <= $side} {incr r} {
    for {set c -1} {$c <= $side} {incr c} {
        if {[side_of $c $r] ne "d"} continue
        if {[lsearch $spares [list $c $r]] >= 0} continue
        rect m4 [gx $c $r 1.9] [expr {[cy $r] - 1.0}] [gx $c $r 3.91] [expr {[cy $r] + 1.0}]
    }
}

# The spares' joins run on towards the axis between the two crossing bands,
# which screens top_p from top_n there.
rect m4 [expr {[cx 7] - 3.91}] [expr {[cy 8] - 1.0}] [expr {[cx 7] + 0.85}] [expr {[cy 8] + 1.0}]
rect m4 [expr {[cx 7] + 2.15}] [expr {[cy 8] - 1.0}] [expr {[cx 8] + 3.91}] [expr {[cy 8] + 1.0}]
foreach r [list -1 $side] {
    rect m4 [expr {[cx -1] - 3.535}] [expr {[cy $r] - 1.0}] \
        [expr {[cx $side] + 3.535}] [expr {[cy $r] + 1.0}]
}
foreach c [list -1 $side] {
    set x [gx $c 0 $cap_x]
    rect m4 [expr {$x - $bar_half}] [cy -1] [expr {$x + $bar_half}] [cy $side]
}

# A vssa line between the two quadrant rows keeps the top plates of top_p and
# top_n apart where their units meet, broken only for the top_n crossing. A
# short one does the same on the axis between plates p0 and n0.
set y [expr {[cy 7] + $pitch_y / 2}]
rect m4 [gx -1 0 $cap_x] [expr {$y - 0.3}] [expr {[cx 8] - 2.1}] [expr {$y + 0.3}]
rect m4 [expr {[cx 8] - 0.9}] [expr {$y - 0.3}] [gx $side 0 $cap_x] [expr {$y + 0.3}]
rect m4 [expr {[cx 7] + 4.2}] [expr {[cy 7] - 3.2}] [expr {[cx 7] + 4.8}] $y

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
# Termination
# ------------------------------------------------------------------------------
# One 3 x 3 um unit a side above the top ring, under its top plate's exit on
# metal5, which drops to the unit's metal4 short of its capm contact. The two
# bottom plates meet on a metal3 bridge, which is vcm.
set term_y [expr {[cy $side] + $term_rise}]
device ctn_0 [cx 7] $term_y $term_half 0 w 3 l 3
device ctp_0 [cx 8] $term_y $term_half 1 w 3 l 3
foreach c {7 8} {
    set x [gx $c 15 $cap_x]
    set y [expr {[cy $side] + $term_via}]
    rect m5 [expr {$x - 0.8}] [expr {[cy 14] + $pitch_y / 2}] [expr {$x + 0.8}] [expr {$term_y + 3.0}]
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] $term_y
    square via4 $x $y $via4_size
}
rect m3 [expr {[cx 7] + [lindex $term_half 0]}] [expr {$term_y - 0.5}] \
    [expr {[cx 8] - [lindex $term_half 0]}] [expr {$term_y + 0.5}]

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
foreach {name c} {top_p 8 top_n 7} {
    set x [gx $c 15 $cap_x]
    port_label $name m5 [expr {$x - 0.8}] [expr {$term_y + 2.0}] [expr {$x + 0.8}] [expr {$term_y + 3.0}]
}
foreach net $bus_nets {
    set x [expr {([cx 7] + [cx 8]) / 2 + ([lsearch $bus_nets $net] - 6.5) * 6.0}]
    set y [bus_y $net]
    port_label $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
port_label vcm m3 [expr {[cx 7] + 3.0}] [expr {$term_y - 0.5}] [expr {[cx 8] - 3.0}] [expr {$term_y + 0.5}]
port_label vssa m4 [expr {[cx -1] - 3.5}] [expr {[cy -1] - 1.0}] [expr {[cx -1] - 1.5}] [expr {[cy -1] + 1.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write sar_cdac.gds
quit -noprompt
