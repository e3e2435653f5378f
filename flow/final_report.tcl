# ------------------------------------------------------------------------------
# final_report.tcl  Corner slack and analog control sources
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Worst setup and hold slack at each corner
# ------------------------------------------------------------------------------
set channel [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  foreach {side check} {max setup min hold} {
    puts $channel [format "%-6s %-6s %10.4f" $corner $check [worst_slack -corner $corner -$side]]
  }
}
close $channel

# ------------------------------------------------------------------------------
# Cell behind each analog control
# ------------------------------------------------------------------------------
# Buffers and inverters pass an edge without glitches, so the walk goes
# through them to the first other cell, which must be a register or the
# clock gate.
proc control_source {net} {
  while {1} {
    set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $drivers] != 1} {
      return ""
    }
    set instance [get_cells -of_objects $drivers]
    set cell [get_lib_cells -of_objects $instance]
    if {![get_property $cell is_buffer] && ![get_property $cell is_inverter]} {
      return $instance
    }
    set net [get_nets -of_objects [get_pins -of_objects $instance -filter "direction == input"]]
  }
}

set registers {}
foreach register [all_registers -cells] {
  lappend registers [get_full_name $register]
}

set channel [open [file join $::env(REPORTS_DIR) 6_control_sources.rpt] w]
foreach port [get_ports {sample comp_clk plate_up[*] plate_down[*] vcm_pd wake}] {
  set name [get_full_name $port]
  set source [control_source [get_nets $name]]
  if {$source eq ""} {
    puts $channel [format "%-14s %-12s %s" $name undriven -]
    continue
  }
  set cell [get_name [get_lib_cells -of_objects $source]]
  if {[string match *__dlclkp_* $cell]} {
    set kind clock_gate
  } elseif {[get_full_name $source] in $registers} {
    set kind register
  } else {
    set kind logic
  }
  puts $channel [format "%-14s %-12s %s" $name $kind $cell]
}
close $channel
