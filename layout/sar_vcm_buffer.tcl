# ------------------------------------------------------------------------------
# sar_vcm_buffer.tcl  Vcm buffer with divider, OTA and decoupling
# ------------------------------------------------------------------------------
# Run in build/layout with Magic in batch (make layout). Writes sar_vcm_buffer.gds.

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Contacts on a centre. The metals overhang along dir (v or h), where the
# rules want more than on the other two sides.
proc mcon {x y {dir v}} {
    centred mcon $x $y 0.17 0.17
    if {$dir eq "v"} {centred m1 $x $y 0.23 0.29} else {centred m1 $x $y 0.29 0.23}
}

proc via1 {x y {dir v}} {
    centred via1 $x $y 0.26 0.26
    set size [expr {$dir eq "v" ? {0.26 0.36} : {0.36 0.26}}]
    centred m1 $x $y {*}$size
    centred m2 $x $y {*}$size
}

proc via2 {x y} {
    centred via2 $x $y 0.28 0.28
    centred m2 $x $y 0.28 0.38
    centred m3 $x $y 0.5 0.5
}

proc via3 {x y} {
    centred via3 $x $y 0.32 0.32
    centred m3 $x $y 0.5 0.5
    centred m4 $x $y 0.5 0.5
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each device is a generator cell placed with its origin, the centre of the
# gate, on x y. Cells of equal parameters share one definition.
set device_count 0

proc device {name type x y flip args} {
    global definition device_count geometry
    set key [list $type {*}$args]
    if {![info exists definition($key)]} {
        box 0 0 0 0
        set instance first_[incr device_count]
        magic::gencell sky130::$type $instance {*}$args
        select cell $instance
        set definition($key) [instance list celldef]
        delete
    }
    box 0 0 0 0
    if {$flip} {
        getcell $definition($key) h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $definition($key) child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
    set geometry($name) [dict create x $x y $y flip $flip type $type {*}$args]
}

proc param {name key} {
    global geometry
    return [dict get $geometry($name) $key]
}

# Source and drain metal1 columns sit l/2 + 0.145 um from the gate centre.
# The generator puts the drain on the left unless the cell is flipped.
proc column {name terminal} {
    set offset [expr {[param $name l] / 2.0 + 0.145}]
    set left [expr {($terminal eq "d") != [param $name flip]}]
    return [expr {[param $name x] + ($left ? -$offset : $offset)}]
}

# Gate contact pad centre above (1) or below (-1) the channel
proc pad_y {name side} {
    set reach [expr {[string match *pfet* [param $name type]] ? 0.32 : 0.275}]
    return [expr {[param $name y] + $side * ([param $name w] / 2.0 + $reach)}]
}

proc pad_half {name} {
    return [expr {max(0.145, [param $name l] / 2.0 - 0.02)}]
}

# Places a row of unit devices centred on centre_x, named prefix_kind and a
# count within the row. Units right of the centre are flipped, so the row is
# mirror-symmetric about its axis.
proc row {prefix units centre_x pitch y type args} {
    set names {}
    set middle [expr {([llength $units] - 1) / 2.0}]
    foreach kind [lsort -unique $units] {set count($kind) 0}
    set index 0
    foreach kind $units {
        set x [expr {$centre_x + ($index - $middle) * $pitch}]
        set name ${prefix}_$kind[incr count($kind)]
        device $name $type $x $y [expr {$index > $middle}] {*}$args
        lappend names $name
        incr index
    }
    return $names
}

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------
# Via from a source or drain column to metal2 at height y
proc column_via {name terminal y} {
    via1 [column $name $terminal] $y
}

# Metal2 from a column at the device's centre height to y, landing there on
# metal1 (via1) or metal3 (via2)
proc stub {name terminal y {landing via1}} {
    set x [column $name $terminal]
    set y0 [param $name y]
    via1 $x $y0
    $landing $x $y
    rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y
}

# Joins a source or drain column to the gate pad on one side (1 above, -1
# below), for diodes and dummies
proc tie_gate {name terminal side} {
    set x [column $name $terminal]
    set centre [param $name x]
    set pad [pad_y $name $side]
    set edge [expr {[param $name y] + $side * ([param $name w] / 2.0 - 0.1)}]
    rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] [expr {$pad + $side * 0.115}]
    rect m1 $x [expr {$pad - 0.115}] $centre [expr {$pad + 0.115}]
}

# A gate pad left unconnected, grown outwards to the minimum metal1 area
proc spare_pad {name side} {
    set x [param $name x]
    set y [pad_y $name $side]
    rect m1 [expr {$x - 0.145}] [expr {$y - $side * 0.115}] \
        [expr {$x + 0.145}] [expr {$y + $side * 0.215}]
}

# A dummy: both columns and the gate on one net, reached from the pad on side
proc dummy {name side} {
    tie_gate $name d $side
    tie_gate $name s $side
}

# Metal1 line along the gate pads of a list of devices on one side
proc gate_line {names side} {
    set first [lindex $names 0]
    set last [lindex $names end]
    set y [pad_y $first $side]
    rect m1 [expr {[param $first x] - [pad_half $first]}] [expr {$y - 0.115}] \
        [expr {[param $last x] + [pad_half $last]}] [expr {$y + 0.115}]
}

# Via1 and via2 stacked on one point of metal1
proc drop {x y {dir v}} {
    via1 $x $y $dir
    via2 $x $y
}

# Substrate or well tap strip from x1 y1 to x2 y2 (horizontal or vertical),
# contacted up to metal1. kind is p (p+ in the substrate) or n (n+ in a well).
proc tap_strip {kind x1 y1 x2 y2} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    if {abs($x2 - $x1) >= abs($y2 - $y1)} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
        rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
        rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $diffusion [expr {$x - 0.085}] [expr {$y1 - 0.12}] [expr {$x + 0.085}] [expr {$y2 + 0.12}]
        rect $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
        rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
    }
}

drc off
load sar_vcm_buffer
edit

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
set top_y 56.0          ;# top edge, where the upper ports end

set divider_x   7.4     ;# centre of the resistor cell
set divider_y   28.0
set strip_pitch 0.83    ;# generator pitch of res_high_po_0p35 strips
set strip_top   27.05   ;# outer end of a strip's contact, from the centre
set ring_x      14.365  ;# right side of the guard ring
set link_low    0.75    ;# metal1 links beyond the strip ends
set link_high   55.5

set centre_x 44.0       ;# axis of the OTA, the mirror and the bias row
set unit_pitch 3.0      ;# 2 um channels: bias, mirror and tail units
set pair_pitch 1.3      ;# 0.18 um channels: input pair

set rail_a_y  27.0      ;# vssa under the bias row
set bias_y    29.1
set boost_y   30.75     ;# boost leg bus
set leg_y     31.0      ;# normal leg, metal3
set rail_b_y  31.8      ;# vssa under the mirror row
set mirror_y  33.8
set output_y  35.6      ;# vcm above the mirror
set pair_y    42.0
set local_y   47.5      ;# vdda over the switches
set tail_y    51.5
set rail_t_y  55.2      ;# vdda along the top
set spine_x   18.2      ;# vdda down the left of the switches

set tap_x       40.5    ;# tap from its capacitor up to the a gates
set vcm_x_out   71.5    ;# vcm from the pair over to the capacitors
set vcm_entry_y 27.4    ;# vcm into the gap between the capacitor rows
set div_top_x   21.0    ;# div_top down from the divider
set vref_x      23.0
set pd_x_riser  24.5
set pd_x_port   29.0
set ibias_x     45.5
set wake_x      60.0

set tap_cap_x 30.0      ;# centre of the tap capacitor's metal3
set tap_cap_y 13.5
set vcm_cap_x {87.4 116.26}
set vcm_cap_y {13.7 41.1}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Divider: sixteen strips, a dummy at each end, and between them the upper (u)
# and lower (l) segments alternating, so both halves see the same neighbours.
set strips {d u1 l1 u2 l2 u3 l3 u4 l4 u5 l5 u6 l6 u7 l7 d}
device divider sky130_fd_pr__res_high_po_0p35 $divider_x $divider_y 0 \
    l 50 nx [llength $strips]

# Bias units of 1/2 um: ibias diode (d), normal leg (n) at the centre and
# boost leg (b), common-centroid, with a dummy (x) at each end
set bias [row bias {x b d b d b n b d b d b x} $centre_x $unit_pitch $bias_y \
              sky130_fd_pr__nfet_01v8 w 1 l 2 guard 0]

# OTA load as two 1 um fingers a side, ABBA: diode (d) outside, output (o)
# inside
set load [row load {x d o o d x} $centre_x $unit_pitch $mirror_y \
              sky130_fd_pr__nfet_01v8 w 1 l 2 guard 0]

# Input pair ABBA in the tail's own well: tap input (a) outside, vcm input
# (b) inside, dummies wholly on tail
set pair [row pair {x a b b a x} $centre_x $pair_pitch $pair_y \
              sky130_fd_pr__pfet_01v8 w 10 l 0.18 guard 0]

# Fourteen tail units (t) with the PMOS diode (p) at the centre
set tail [row tail {x t t t t t t t p t t t t t t t x} $centre_x $unit_pitch $tail_y \
              sky130_fd_pr__pfet_01v8 w 4 l 2 guard 0]

# Switches and the power-down inverter, left of the OTA
device vcm_pull sky130_fd_pr__nfet_01v8 21.0 $mirror_y 1 w 0.42 l 4 guard 0
device inv_n    sky130_fd_pr__nfet_01v8 26.5 $mirror_y 1 w 0.42 l 0.15 guard 0
device leg_sw   sky130_fd_pr__nfet_01v8 31.0 $mirror_y 1 w 1 l 0.15 guard 0
device boost_sw sky130_fd_pr__nfet_01v8 57.0 $mirror_y 0 w 1 l 0.15 guard 0
device div_sw   sky130_fd_pr__pfet_01v8 22.0 $pair_y 0 w 4 l 0.15 guard 0
device inv_p    sky130_fd_pr__pfet_01v8 26.5 $pair_y 1 w 0.42 l 0.15 guard 0
device pbias_up sky130_fd_pr__pfet_01v8 31.0 $pair_y 1 w 0.42 l 0.15 guard 0

# Tap capacitor and the four vcm units. The left vcm column is flipped, so
# every bottom-plate strip faces outwards and the top plates face each other.
device cap_tap sky130_fd_pr__cap_mim_m3_1 $tap_cap_x $tap_cap_y 0 w 23.5 l 23.5
set index 0
foreach y $vcm_cap_y {
    foreach x $vcm_cap_x flip {1 0} {
        device cap_vcm[incr index] sky130_fd_pr__cap_mim_m3_1 $x $y $flip w 25 l 25
    }
}

# ------------------------------------------------------------------------------
# Divider wiring
# ------------------------------------------------------------------------------
# Upper chain div_top, u1 ... u7, tap and lower chain tap, l1 ... l7, vssa,
# zigzagging between the two ends. Links of the upper segments run on
# metal1 beyond the contacts, those of the lower segments on metal2 over them.
proc strip_x {index} {
    global divider_x strip_pitch strips
    return [expr {$divider_x + ($index - ([llength $strips] - 1) / 2.0) * $strip_pitch}]
}

set pad_bottom [expr {$divider_y - $strip_top}]
set pad_top    [expr {$divider_y + $strip_top}]
set ring_low   [expr {$divider_y - 27.645}]
set ring_high  [expr {$divider_y + 27.645}]

proc metal1_link {a b y1 y2} {
    foreach index [list $a $b] {
        set x [strip_x $index]
        rect m1 [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] $y2
    }
    global divider_y
    set y [expr {$y1 < $divider_y ? $y1 : $y2}]
    rect m1 [expr {[strip_x $a] - 0.125}] [expr {$y - 0.25}] [expr {[strip_x $b] + 0.125}] $y
}

proc metal2_link {a b y} {
    via1 [strip_x $a] $y
    via1 [strip_x $b] $y
    rect m2 [strip_x $a] [expr {$y - 0.15}] [strip_x $b] [expr {$y + 0.15}]
}

# ends on vssa through the guard ring
proc ring_tie {index y_pad y_ring} {
    set x [strip_x $index]
    rect m1 [expr {$x - 0.125}] $y_pad [expr {$x + 0.125}] $y_ring
    mcon $x $y_ring
}

foreach {a b} {1 3 5 7 9 11} {metal1_link $a $b $link_low $pad_bottom}
foreach {a b} {3 5 7 9 11 13} {metal1_link $a $b $pad_top $link_high}
foreach {a b} {4 6 8 10 12 14} {metal2_link $a $b 1.4}
foreach {a b} {2 4 6 8 10 12} {metal2_link $a $b 53.5}
foreach index {0 15} {ring_tie $index $pad_bottom $ring_low}
foreach index {0 14 15} {ring_tie $index $pad_top $ring_high}

# Guard ring to the vssa spine along its right side
rect mcon [expr {$ring_x - 0.085}] 0.8 [expr {$ring_x + 0.085}] 55.2
rect m1 [expr {$ring_x - 0.115}] 0.2 [expr {$ring_x + 0.115}] 55.8

# Tap: u7 and l1 meet on metal2 and leave for the tap capacitor on metal4
set tap_via_x 15.6
via1 [strip_x 2] 2.6
via1 [strip_x 13] 2.6
rect m2 [strip_x 2] 2.45 $tap_via_x 2.75
via2 $tap_via_x 2.6
via3 $tap_via_x 2.6
rect m4 [expr {$tap_via_x - 0.25}] 2.2 18.5 3.0

# div_top on metal3 towards the divider switch
drop [strip_x 1] 54.3
rect m3 [strip_x 1] 54.15 [expr {$div_top_x + 0.15}] 54.45

# ------------------------------------------------------------------------------
# Rails and wells
# ------------------------------------------------------------------------------
tap_strip p 15.0 $rail_a_y 63.3 $rail_a_y
rect m1 [expr {$ring_x - 0.115}] [expr {$rail_a_y - 0.4}] 63.5 [expr {$rail_a_y + 0.4}]
tap_strip p 15.0 $rail_b_y 53.3 $rail_b_y
rect m1 [expr {$ring_x - 0.115}] [expr {$rail_b_y - 0.4}] 53.5 [expr {$rail_b_y + 0.4}]

tap_strip n $spine_x $rail_t_y 70.0 $rail_t_y
rect m1 [expr {$spine_x - 0.15}] [expr {$rail_t_y - 0.4}] 70.3 [expr {$rail_t_y + 0.4}]
tap_strip n $spine_x 39.5 $spine_x $local_y
rect m1 [expr {$spine_x - 0.15}] 39.4 [expr {$spine_x + 0.15}] [expr {$rail_t_y + 0.4}]
rect m1 $spine_x [expr {$local_y - 0.15}] 31.0 [expr {$local_y + 0.15}]

rect nwell 17.6 49.0 70.6 55.9
rect nwell 17.6 38.6 33.5 49.0

# The pair's well is its own, tied to tail at both ends of the row
rect nwell 39.0 36.5 49.0 47.5
foreach x {39.75 48.25} {
    tap_strip n $x 37.5 $x 46.5
    via1 $x 44.5
}

# ------------------------------------------------------------------------------
# Bias row
# ------------------------------------------------------------------------------
foreach name $bias {
    switch -glob $name {
        bias_x* {
            dummy $name -1
            rect m1 [expr {[param $name x] - 0.5}] $rail_a_y \
                [expr {[param $name x] + 0.5}] [pad_y $name -1]
        }
        bias_d* {stub $name s $rail_a_y; tie_gate $name d 1}
        bias_b* {stub $name s $rail_a_y; stub $name d $boost_y}
        bias_n* {stub $name s $rail_a_y; stub $name d $leg_y via2}
    }
}
gate_line [lrange $bias 1 end-1] 1
rect m1 [expr {[column bias_b1 d] - 0.15}] [expr {$boost_y - 0.15}] \
    [expr {[column bias_b6 d] + 0.15}] [expr {$boost_y + 0.15}]

# ------------------------------------------------------------------------------
# Mirror row
# ------------------------------------------------------------------------------
foreach name $load {
    switch -glob $name {
        load_x* {
            dummy $name -1
            rect m1 [expr {[param $name x] - 0.5}] $rail_b_y \
                [expr {[param $name x] + 0.5}] [pad_y $name -1]
        }
        load_d* {stub $name s $rail_b_y; tie_gate $name d 1}
        load_o* {stub $name s $rail_b_y; stub $name d $output_y}
    }
}
gate_line [lrange $load 1 end-1] 1
rect m1 [expr {[column load_o1 d] - 0.15}] [expr {$output_y - 0.15}] \
    [expr {[column load_o2 d] + 0.15}] [expr {$output_y + 0.15}]

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
set om_y   39.5
set tail_y_pair 44.5
foreach name $pair {
    switch -glob $name {
        pair_x* {dummy $name -1; column_via $name s $tail_y_pair}
        pair_a* {
            column_via $name d $om_y
            column_via $name s $tail_y_pair
            via1 [param $name x] [pad_y $name -1] h
        }
        pair_b* {
            column_via $name d $pair_y
            column_via $name s $tail_y_pair
            tie_gate $name d 1
        }
    }
}
gate_line {pair_b1 pair_b2} 1
rect m2 [column pair_a1 d] [expr {$om_y - 0.2}] [column pair_a2 d] [expr {$om_y + 0.2}]
rect m2 39.75 [expr {$tail_y_pair - 0.2}] 48.25 [expr {$tail_y_pair + 0.2}]

# tap: metal2 across the a gates, fed on metal4 from the tap capacitor
set gate_a_y [pad_y pair_a1 -1]
rect m2 $tap_x [expr {$gate_a_y - 0.15}] [param pair_a2 x] [expr {$gate_a_y + 0.15}]
via2 $tap_x $gate_a_y
via3 $tap_x $gate_a_y
rect m4 [expr {$tap_x - 0.5}] 24.5 [expr {$tap_x + 0.5}] [expr {$gate_a_y + 0.25}]

# ------------------------------------------------------------------------------
# Tail row
# ------------------------------------------------------------------------------
set tail_bus_y 50.5
set vdda_bus_y 52.5
foreach name $tail {
    switch -glob $name {
        tail_x* {
            dummy $name -1
            column_via $name d $vdda_bus_y
            column_via $name s $vdda_bus_y
        }
        tail_t* {column_via $name d $tail_bus_y; column_via $name s $vdda_bus_y}
        tail_p* {tie_gate $name d 1; column_via $name s $vdda_bus_y}
    }
}
gate_line [lrange $tail 1 end-1] 1
rect m2 [column tail_t1 d] [expr {$tail_bus_y - 0.2}] [column tail_t14 d] [expr {$tail_bus_y + 0.2}]
rect m2 $spine_x [expr {$vdda_bus_y - 0.2}] 69.7 [expr {$vdda_bus_y + 0.2}]
via1 $spine_x $vdda_bus_y
via1 69.7 $vdda_bus_y
rect m1 69.55 $vdda_bus_y 69.85 $rail_t_y

# ------------------------------------------------------------------------------
# OTA nets
# ------------------------------------------------------------------------------
# tail from the tail row down to the pair
via2 $centre_x $tail_bus_y
via2 $centre_x $tail_y_pair
rect m3 [expr {$centre_x - 0.15}] $tail_y_pair [expr {$centre_x + 0.15}] $tail_bus_y

# ota_mirror from the a drains down to the load's gates
set om_gate_y [pad_y load_d1 1]
drop $centre_x $om_gate_y h
via2 $centre_x $om_y
rect m3 [expr {$centre_x - 0.15}] $om_gate_y [expr {$centre_x + 0.15}] $om_y

# vcm: b drains and gates, load outputs, pull-down and the capacitors
set vcm_x [column pair_b1 d]
drop $vcm_x $output_y
drop $vcm_x $pair_y
rect m3 [expr {$vcm_x - 0.15}] $output_y [expr {$vcm_x + 0.15}] $pair_y
rect m2 $vcm_x [expr {$pair_y - 0.15}] $vcm_x_out [expr {$pair_y + 0.15}]
via2 $vcm_x_out $pair_y
via3 $vcm_x_out $pair_y
rect m4 [expr {$vcm_x_out - 0.5}] [expr {$vcm_entry_y - 0.3}] \
    [expr {$vcm_x_out + 0.5}] [expr {$pair_y + 0.25}]
rect m4 [expr {$vcm_x_out - 0.5}] [expr {$vcm_entry_y - 0.3}] 76.5 [expr {$vcm_entry_y + 0.3}]

# ------------------------------------------------------------------------------
# Switches and inverter
# ------------------------------------------------------------------------------
# vcm pull-down
stub vcm_pull s $rail_b_y
drop [column vcm_pull d] $mirror_y
rect m3 [expr {[column vcm_pull d] - 0.15}] $mirror_y [expr {[column vcm_pull d] + 0.15}] $output_y
rect m3 [expr {[column vcm_pull d] - 0.15}] [expr {$output_y - 0.15}] $vcm_x [expr {$output_y + 0.15}]

# pd: inverter gates, divider switch and pull-down
set pd_x [param inv_n x]
rect m1 [expr {$pd_x - 0.145}] [expr {[pad_y inv_n 1] - 0.115}] \
    [expr {$pd_x + 0.145}] [expr {[pad_y inv_p -1] + 0.115}]
set y [pad_y vcm_pull 1]
rect m1 [param vcm_pull x] [expr {$y - 0.115}] $pd_x [expr {$y + 0.115}]
set y [pad_y div_sw -1]
rect m1 [param div_sw x] [expr {$y - 0.115}] $pd_x [expr {$y + 0.115}]
drop $pd_x_riser $y h
rect m3 [expr {$pd_x_riser - 0.15}] $y [expr {$pd_x_riser + 0.15}] 55.05
rect m3 [expr {$pd_x_riser - 0.15}] 54.75 [expr {$pd_x_port + 0.15}] 55.05
rect m3 [expr {$pd_x_port - 0.15}] 54.75 [expr {$pd_x_port + 0.15}] $top_y

# pd_b: inverter drains to the gates of the leg switch and the pbias pull-up
stub inv_n s $rail_b_y
stub inv_p s $local_y
set x [column inv_n d]
via1 $x $mirror_y
via1 $x $pair_y
rect m2 [expr {$x - 0.13}] $mirror_y [expr {$x + 0.13}] $pair_y
rect m2 $x 37.85 29.5 38.15
via1 29.5 38.0 h
set x [param leg_sw x]
rect m1 [expr {$x - 0.145}] [expr {[pad_y leg_sw 1] - 0.115}] \
    [expr {$x + 0.145}] [expr {[pad_y pbias_up -1] + 0.115}]
rect m1 29.5 37.885 $x 38.115

# pbias: leg switch and pull-up drains up to the tail row's gates
stub leg_sw s $leg_y via2
stub pbias_up s $local_y
set x [column leg_sw d]
via1 $x $mirror_y
via1 $x $pair_y
rect m2 [expr {$x - 0.13}] $mirror_y [expr {$x + 0.13}] 43.0
via2 $x 43.0
drop $x [pad_y tail_t1 1] h
rect m3 [expr {$x - 0.15}] 43.0 [expr {$x + 0.15}] [pad_y tail_t1 1]

# bias_leg on metal3 from the leg switch to the boost switch
stub boost_sw d $leg_y via2
rect m3 [column leg_sw s] [expr {$leg_y - 0.15}] [column boost_sw d] [expr {$leg_y + 0.15}]
stub boost_sw s $boost_y

# wake to the boost switch
set y [pad_y boost_sw 1]
via1 [param boost_sw x] $y h
rect m2 [param boost_sw x] [expr {$y - 0.13}] $wake_x [expr {$y + 0.13}]
via2 $wake_x $y
rect m3 [expr {$wake_x - 0.15}] 0.0 [expr {$wake_x + 0.15}] $y

# ibias to the bias row's gates
set y [pad_y bias_n1 1]
drop $ibias_x $y h
rect m3 [expr {$ibias_x - 0.15}] 0.0 [expr {$ibias_x + 0.15}] $y

# divider switch: div_top and vref on metal3
drop [column div_sw d] 41.0
rect m3 [expr {$div_top_x - 0.15}] 40.85 [column div_sw d] 41.15
rect m3 [expr {$div_top_x - 0.15}] 40.85 [expr {$div_top_x + 0.15}] 54.45
drop [column div_sw s] 43.0
rect m3 [column div_sw s] 42.85 [expr {$vref_x + 0.15}] 43.15
rect m3 [expr {$vref_x - 0.15}] 42.85 [expr {$vref_x + 0.15}] $top_y

# unused pads of the short-channel devices
foreach {name side} {
    pair_x1 1 pair_a1 1 pair_a2 1 pair_x2 1 pair_b1 -1 pair_b2 -1
    div_sw 1 inv_p 1 pbias_up 1 inv_n -1 leg_sw -1 boost_sw -1
} {
    spare_pad $name $side
}

# ------------------------------------------------------------------------------
# Capacitor plates
# ------------------------------------------------------------------------------
# Bottom plates: one metal3 sheet under each group, down to a vssa rail on
# metal2 along the bottom edge. Top plates of the vcm units: one metal4 sheet
# between the bottom-plate strips.
rect m3 17.32 0.0 42.68 1.6
rect m3 73.97 0.0 129.69 53.8
rect m4 75.825 1.395 127.835 53.405
rect m2 [expr {$ring_x - 0.115}] 0.0 129.69 0.6
via1 $ring_x 0.35
for {set x 18.5} {$x < 42.0} {set x [expr {$x + 2.0}]} {via2 $x 0.3}
for {set x 75.0} {$x < 129.0} {set x [expr {$x + 2.0}]} {via2 $x 0.3}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Labels are made ports in the schematic's order, each at the cell edge.
proc port_label {name layer x1 y1 x2 y2} {
    global port_index
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr port_index]
}

set port_index 0
rect m4 100.0 53.0 104.0 $top_y
rect m1 68.0 $rail_t_y 70.0 $top_y
port_label vref  m3 [expr {$vref_x - 0.15}] [expr {$top_y - 0.5}] [expr {$vref_x + 0.15}] $top_y
port_label ibias m3 [expr {$ibias_x - 0.15}] 0.0 [expr {$ibias_x + 0.15}] 0.5
port_label pd    m3 [expr {$pd_x_port - 0.15}] [expr {$top_y - 0.5}] [expr {$pd_x_port + 0.15}] $top_y
port_label wake  m3 [expr {$wake_x - 0.15}] 0.0 [expr {$wake_x + 0.15}] 0.5
port_label vcm   m4 100.0 [expr {$top_y - 0.5}] 104.0 $top_y
port_label vdda  m1 68.0 [expr {$top_y - 0.5}] 70.0 $top_y
port_label vssa  m2 53.0 0.0 54.0 0.6

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write sar_vcm_buffer.gds
quit -noprompt
