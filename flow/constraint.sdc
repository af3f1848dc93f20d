current_design gielo_logic

# Port budgets count from the mean clock arrival at the registers once the tree is built (the flow sources this
# file again after clock tree synthesis, with ::clock_tree_built set).
source /opt/signoff/sdc.tcl
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# reference and ref/2, which runs the sequencer
create_clock -name refclk -period 6.4 [get_ports refclk]
create_generated_clock -name ref2 -source [get_ports refclk] -divide_by 2 \
  [get_pins -of_objects [get_nets ref2] -filter "direction == output"]

# Feedback and fb/2.  The band search visits bands up to 5.75 GHz (vco_fmax at ff_cold), so fb is timed at
# 182 MHz rather than at the 156.25 MHz of lock.
create_clock -name fb -period 5.5 [get_ports fb]
create_generated_clock -name fb2 -source [get_ports fb] -divide_by 2 \
  [get_pins -of_objects [get_nets u_fb.fb2] -filter "direction == output"]

# register port at 50 MHz, the chip's configuration clock
create_clock -name reg_clk -period 20.0 [get_ports reg_clk]

if {$tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % on-chip variation, on cell and net delays alike
set_timing_derate -late -cell_delay -net_delay 1.05
set_timing_derate -early -cell_delay -net_delay 0.95

# Every crossing between the three domains goes through two flops or a handshake whose word is held (the list
# in gielo_logic.sv).  The domains are asynchronous, so no hold check applies across them, but each crossing
# is kept within one period of its destination's slower clock, so that a held word (snap, or a bundle's holding
# register) has settled before its request has passed the two flops.
set domains [list {refclk ref2} 12.8 {fb fb2} 11.0 {reg_clk} 20.0]
foreach {from -} $domains {
  foreach {to bound} $domains {
    if {$from eq $to} continue
    set_max_delay $bound -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports reg_rdata*]
set_load 0.05 [get_ports {bias_en bias_fast ldo_en vco_en cp_en hold lock tail*}]
# band[3] drives eight 16 um switches of the oscillator's bank: about 0.25 pF of gate with its wire
set_load 0.30 [get_ports band*]

# Asynchronous inputs: rst_n asserts at once and releases through a synchroniser in each domain, amp_ok and
# perr enter through two flops.  Each is bounded to 3 ns from the pin, with no hold check.
set async_inputs [get_ports {rst_n amp_ok perr}]
set_input_delay 0 -clock ref2 $async_inputs
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# register port: a master clocked by reg_clk, 30 % of the period on each side
set reg_inputs [get_ports {reg_we reg_addr* reg_wdata*}]
set_input_delay -max 6.0 {*}[at_mean_arrival reg_clk] $reg_inputs
set_input_delay -min 0.5 {*}[at_mean_arrival reg_clk] $reg_inputs
set_output_delay -max 6.0 {*}[at_mean_arrival reg_clk] [get_ports reg_rdata*]
set_output_delay -min 0.0 {*}[at_mean_arrival reg_clk] [get_ports reg_rdata*]

# The analog blocks take their controls as levels, with no clock of their own, so no hold check applies; each
# must settle within 3 ns of the edge of the register that drives it (hold and lock also pass the watchdog's
# ref_lost from fb/2).
set analog_outputs [get_ports {bias_en bias_fast ldo_en vco_en cp_en hold lock band* tail*}]
set_max_delay 3.0 -ignore_clock_latency -to $analog_outputs
