# ------------------------------------------------------------------------------
# sar_control.sdc  Timing constraints of the SAR control
# ------------------------------------------------------------------------------
# flow/run.sh puts comparator_decision_ns and comparator_hold_ns in front of
# this file, each taken from its row in the sign-off configuration.

source /opt/signoff/sdc.tcl

set clk_period     62.5
set control_budget 4.0

# ------------------------------------------------------------------------------
# Clock, derates and port electrical
# ------------------------------------------------------------------------------
# Both edges are used: the sequencer runs on the rising edge and the
# decisions, plates and sampling switches on the falling one.
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the registers' mean clock arrival.
set outside [at_mean_arrival clk]

# ------------------------------------------------------------------------------
# Comparator outputs
# ------------------------------------------------------------------------------
# A decision is ready comparator_decision_ns after comp_clk rises at the
# logic pin, the core's clock buffer included, and is captured on the falling
# edge. The comparator's output latch holds it
# through the reset that the same falling edge starts, so the earliest
# change, comparator_hold_ns after comp_clk falls, comes from the next
# decision. Once the tree is built both count from comp_clk at its pin.
# comp_clk itself carries no output delay, because it is the reference.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set comparator_clock [list -clock clk -reference_pin [get_ports comp_clk]]
} else {
  set comparator_clock [list -clock clk]
}
set comparator [get_ports {comp_p comp_n}]
set_input_delay {*}$comparator_clock -max $comparator_decision_ns $comparator
set_input_delay {*}$comparator_clock -clock_fall -min $comparator_hold_ns -add_delay $comparator

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# pd and rst_n are synchronised on chip. They keep a bound to their first
# flip-flops, and no hold check.
set asynchronous [get_ports {pd rst_n}]
set_input_delay {*}$outside 0 $asynchronous
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous

# ------------------------------------------------------------------------------
# Analog controls and host outputs
# ------------------------------------------------------------------------------
# Sampling and plate controls leave on the falling edge and the buffer
# controls on the rising one. Each gets control_budget of the 6 ns that the
# architecture (Section 4) allows for logic, bridge and driver delay.
set falling_controls [get_ports {sample plate_up[*] plate_down[*]}]
set rising_controls  [get_ports {vcm_pd wake}]
set host             [get_ports {dout[*] valid}]

set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - $control_budget}] $falling_controls
set_output_delay {*}$outside -clock_fall -min 0 -add_delay $falling_controls
set_output_delay {*}$outside -max [expr {$clk_period - $control_budget}] $rising_controls
set_output_delay {*}$outside -min 0 -add_delay $rising_controls

# The host reads dout and valid on the next rising edge.
set_output_delay {*}$outside -max [expr {$clk_period / 2}] $host
set_output_delay {*}$outside -min 0 -add_delay $host
