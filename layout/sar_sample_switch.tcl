# ------------------------------------------------------------------------------
# sar_sample_switch.tcl  Low-Vt sampling transmission gate
# ------------------------------------------------------------------------------
# Run in build/layout with Magic in batch (make layout). Writes
# sar_sample_switch.gds.

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------
# One row, left to right: inverter NMOS, inverter PMOS, gate PMOS, gate NMOS.
# The wells of neighbours abut, so both PMOS share one n-well. Each device is
# placed by its ring centre. A device drawn with poly contacts on one side
# only has its diffusion off that centre, and the y centres below put every
# diffusion between -1 and 1 (the inverter NMOS between -1 and 0) so that one
# horizontal track serves each net across the row.
set y_gate_n      0.0
set y_gate_p      0.18
set y_inv_p       -0.18
set y_inv_n       -0.655
set well_inv      1.105   ;# well half-widths of the generator cells
set well_gate_p   3.395
set well_gate_n   1.795

set strip_pitch_n 0.48    ;# nfet_01v8_lvt fingers at l = 0.15
set strip_pitch_p 0.64    ;# pfet_01v8_lvt fingers at l = 0.35
set strip_inv     0.27    ;# inverter source and drain strips, l = 0.25
set strip_half    0.115
set contact_n     0.275   ;# poly contact centre beyond the diffusion
set contact_p     0.32
set pad_half_n    0.145
set pad_half_p    0.155

set track_out     0.55    ;# metal2 centre lines
set track_in      -0.55
set track_width   0.3
set track_sample  -1.28
set track_inverse 1.32
set gate_width    0.36
set rail_width    0.4
set rail_top      2.55
set rail_bottom   -2.55
set via1_size     0.26

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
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

# Via1 with the directional metal surround that via.5a asks for, on metal1
# along a strip (v) or along a gate contact (h)
proc via1 {x y {along v}} {
    global via1_size
    set h [expr {$via1_size / 2.0}]
    set v [expr {$h + 0.03}]
    if {$along eq "h"} {lassign [list $v $h] h v}
    square via1 $x $y $via1_size
    rect m1 [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
    rect m2 [expr {$x - $v}] [expr {$y - $h}] [expr {$x + $v}] [expr {$y + $h}]
}

proc track {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Places one generator cell with its guard ring centred on x y. The wells
# are symmetric about the ring, so the ring centre is the bounding box centre.
proc device {name x y type args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] \
        [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc port_label {name layer x1 y1 x2 y2} {
    global port_index
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make [incr port_index]
}

drc off
units microns
load sar_sample_switch
edit

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
set x_inv_n  0.0
set x_inv_p  [expr {$x_inv_n + 2 * $well_inv}]
set x_gate_p [expr {$x_inv_p + $well_inv + $well_gate_p}]
set x_gate_n [expr {$x_gate_p + $well_gate_p + $well_gate_n}]
set left     [expr {$x_inv_n - $well_inv}]
set right    [expr {$x_gate_n + $well_gate_n}]

# The NMOS fingers take alternate poly contacts above and below (l under
# 0.26 um), the PMOS fingers contacts above only. Each diffusion strip reaches
# metal1 only over the 45 percent next to its own track (in below, out above).
# Full strips put in and out metal side by side and add about 2 fF on out; the
# li left to carry the rest adds under 10 ohm of on-resistance.
device gate_n $x_gate_n $y_gate_n sky130_fd_pr__nfet_01v8_lvt \
    w 2 l 0.15 nf 4 viagb 100 viadrn +45 viasrc -45
device gate_p $x_gate_p $y_gate_p sky130_fd_pr__pfet_01v8_lvt \
    w 2 l 0.35 nf 8 botc 0 viagt 100 viadrn +45 viasrc -45
device inv_p $x_inv_p $y_inv_p sky130_fd_pr__pfet_01v8 \
    w 2 l 0.25 nf 1 topc 0
device inv_n $x_inv_n $y_inv_n sky130_fd_pr__nfet_01v8 \
    w 1 l 0.25 nf 1 topc 0 viagb 100

# One n-well over both PMOS
rect nwell [expr {$x_inv_p - $well_inv}] -2.1 [expr {$x_gate_p + $well_gate_p}] 2.1

# ------------------------------------------------------------------------------
# Transmission gate, in and out
# ------------------------------------------------------------------------------
# Strips count from the left. Even strips are the outer and every other inner
# diffusion and carry in; out takes the odd strips, which two fingers share,
# so the top plate sees the least junction.
set in_strips  {}
set out_strips {}
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$x_gate_p + ($k - 4) * $strip_pitch_p}]
    if {$k % 2} {lappend out_strips $x} else {lappend in_strips $x}
}
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$x_gate_n + ($k - 2) * $strip_pitch_n}]
    if {$k % 2} {lappend out_strips $x} else {lappend in_strips $x}
}

foreach x $in_strips  {via1 $x $track_in}
foreach x $out_strips {via1 $x $track_out}
track m2 $left [expr {[lindex $in_strips end] + 0.2}] $track_in $track_width
track m2 [expr {[lindex $out_strips 0] - 0.2}] $right $track_out $track_width

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------
# NMOS gate: the lower contacts (fingers 0 and 2) and the upper ones (1 and 3)
# are joined on metal1 beside the last strip, inside the ring.
set pad_upper [expr {1 + $contact_n}]
set pad_lower [expr {-1 - $contact_n}]
set finger_0  [expr {$x_gate_n - 1.5 * $strip_pitch_n}]
set joint_x   [expr {$x_gate_n + 1.325}]
track m1 [expr {$finger_0 - $pad_half_n}] [expr {$joint_x + 0.07}] $pad_lower 0.23
track m1 [expr {$finger_0 + $strip_pitch_n - $pad_half_n}] [expr {$joint_x + 0.07}] $pad_upper 0.23
rect  m1 [expr {$joint_x - 0.07}] $pad_lower [expr {$joint_x + 0.07}] $pad_upper

# PMOS gate bar over the eight upper contacts
set gate_p_y  [expr {1 + $contact_p}]
set finger_p0 [expr {$x_gate_p - 3.5 * $strip_pitch_p}]
set finger_p7 [expr {$x_gate_p + 3.5 * $strip_pitch_p}]
track m1 [expr {$finger_p0 - $pad_half_p}] [expr {$finger_p7 + $pad_half_p}] $gate_p_y 0.23

# sample: inverter gates and NMOS gate (finger 2)
set sample_via [expr {$finger_0 + 2 * $strip_pitch_n}]
via1 $x_inv_n [expr {-1 - $contact_n}] h
via1 $x_inv_p [expr {-1 - $contact_p}] h
via1 $sample_via $pad_lower h
track m2 $left [expr {$sample_via + 0.16}] $track_sample $gate_width

# sample_b: inverter drains (right strips) up to the PMOS gate bar
foreach x [list $x_inv_n $x_inv_p] {
    set strip [expr {$x + $strip_inv}]
    rect m1 [expr {$strip - $strip_half}] 0.0 [expr {$strip + $strip_half}] $track_inverse
    via1 $strip $track_inverse
}
via1 $finger_p0 $gate_p_y h
track m2 [expr {$x_inv_n + $strip_inv - 0.16}] [expr {$finger_p0 + 0.16}] \
    $track_inverse $gate_width

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# The inverter sources (left strips) are tied to their rings on li.
foreach {x y} [list $x_inv_n $y_inv_n $x_inv_p $y_inv_p] {
    rect li [expr {$x - 0.925}] [expr {$y - 0.25}] [expr {$x - $strip_inv + 0.085}] [expr {$y + 0.25}]
}

# vdda: gate PMOS ring top and inverter PMOS source
track m1 $left $right $rail_top $rail_width
rect m1 [expr {$x_gate_p - 3.105}] 1.9 [expr {$x_gate_p + 3.105}] $rail_top
rect m1 [expr {$x_inv_p - $strip_inv - $strip_half}] 0.8 \
    [expr {$x_inv_p - $strip_inv + $strip_half}] $rail_top

# vssa: both NMOS ring bottoms
track m1 $left $right $rail_bottom $rail_width
rect m1 [expr {$x_gate_n - 1.505}] $rail_bottom [expr {$x_gate_n + 1.505}] -1.7
rect m1 [expr {$x_inv_n - 0.815}] $rail_bottom [expr {$x_inv_n + 0.815}] -1.7

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Labels are made ports in the schematic's order.
set port_index 0
set h [expr {$track_width / 2.0}]
port_label in     m2 $left [expr {$track_in - $h}] [expr {$left + 0.4}] [expr {$track_in + $h}]
port_label out    m2 [expr {$right - 0.4}] [expr {$track_out - $h}] $right [expr {$track_out + $h}]
set h [expr {$gate_width / 2.0}]
port_label sample m2 $left [expr {$track_sample - $h}] [expr {$left + 0.4}] [expr {$track_sample + $h}]
set h [expr {$rail_width / 2.0}]
port_label vdda   m1 $left [expr {$rail_top - $h}] [expr {$left + 0.4}] [expr {$rail_top + $h}]
port_label vssa   m1 $left [expr {$rail_bottom - $h}] [expr {$left + 0.4}] [expr {$rail_bottom + $h}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write sar_sample_switch.gds
quit -noprompt
