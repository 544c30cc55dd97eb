# giera_logic constraints
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# Clocks
set rx_period 4.0
set clk125_period [expr {2 * $rx_period}]
create_clock -name rx_clk -period $rx_period [get_ports rx_clk]

# clk125 is created on the kit buffer after the divider register, because a clock on the register's own Q pin
# crashes the tree builder and one on the clk125 port reaches no register
create_generated_clock -name clk125 -source [get_ports rx_clk] -divide_by 2 [get_pins clk125_buffer.buffer/X]

# The host is clocked from the clk125 port, so its budgets count from a forwarded clock on that port, which
# flow/post_cts.tcl moves onto a leaf of the tree. It is created only once the tree is built, because the tree
# builder stops on a clock that overlaps clk125 (CTS-0114). Before the tree every clock is ideal and clk125 stands in.
if {$tree_built} {
  create_generated_clock -name clk125_port -source [get_pins clk125_buffer.buffer/X] -divide_by 1 [get_ports clk125]
  set_propagated_clock [all_clocks]
  set host_clock clk125_port
} else {
  set host_clock clk125
}

# Every code step of the phase interpolator shortens or lengthens one period of ck_e, and so of rx_clk and clk125,
# by one interpolator step (7.8 ps, 128 codes over 1 ns), so setup checks take one step as uncertainty. Hold checks
# compare launch and capture at one clock edge, which a step moves alike, so they take none. The one hold check that
# spans an rx_clk period, rx_word to raw_word below, has that period to spare.
set_clock_uncertainty -setup 0.0078 [all_clocks]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rx_data from demux14, which changes it 0.1 to 1.8 ns after the rising edge of rx_clk at this block's port. It is
# captured on the falling edge, so the window counts from the port and not from the tree.
set rx_data [get_ports {rx_data[*]}]
set_input_delay -clock rx_clk -min 0.1 $rx_data
set_input_delay -clock rx_clk -max 1.8 $rx_data

# Register port and word outputs, as shares of the clk125 period
set input_share 0.25
set output_share 0.25
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set host_outputs [get_ports {reg_rdata[*] word[*] word_valid gen_word[*]}]
if {$tree_built} {
  # Drop the budgets set against clk125 before the tree, which would count from its ideal edge
  unset_input_delay -clock clk125 $host_inputs
  unset_output_delay -clock clk125 $host_outputs
}
set_input_delay -clock $host_clock -min 0 $host_inputs
set_input_delay -clock $host_clock -max [expr {$input_share * $clk125_period}] $host_inputs
set_output_delay -clock $host_clock -min 0 $host_outputs
set_output_delay -clock $host_clock -max [expr {$output_share * $clk125_period}] $host_outputs

# dac_code and cal go to the threshold DAC and the CTLE, where no register captures them. They change only in
# training, and every change is followed by the code wait (8 clk125 cycles by default) before a decision is
# counted, so they keep a bound of one clk125 period from the clock edge and no hold check.
set analog_outputs [get_ports {dac_code[*] cal}]
set_max_delay $clk125_period -to $analog_outputs
set_false_path -hold -to $analog_outputs

# pi_sel goes to the phase interpolator, where no register captures it either. A select edge moves the
# interpolator's phase over about 2 ns, and the stepper changes one wire a clk125 cycle at most, so pi_sel keeps the
# same bound of one clk125 period and no hold check.
set interpolator_selects [get_ports {pi_sel[*]}]
set_max_delay $clk125_period -to $interpolator_selects
set_false_path -hold -to $interpolator_selects

# rst_n is asserted asynchronously and released through the reset synchronisers on rx_clk and clk125, whose
# outputs are timed as recovery and removal, so no path from the port itself is timed
set_false_path -from [get_ports rst_n]

# rx_word loads only on the rx_clk edges where clk125 falls, and raw_word takes it on the next rise of clk125, one
# rx_clk period later. No load coincides with a clk125 rise, so the hold check moves one rx_clk period later, to
# the next edge where rx_word can change.
set_multicycle_path -hold 1 -start -from [get_cells words.rx_word*] -to [get_cells words.raw_word*]
