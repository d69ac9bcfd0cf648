# Sequencer cells kept as placed

# Keep the kit cells that the RTL places by hand. The flow would otherwise
# remove the clock and delay buffers as redundant and resize the drivers, and
# time a different circuit from the one that the transistor benches simulate.
# The write request gate stays free, because hold repair on EN and WE must
# insert its buffers ahead of it.
set names {
  control_clock_buffer data_clock_gate data_clock_buffer
  write_phase_gate read_phase_gate
  precharge_delay_first precharge_delay_second precharge_gate precharge_driver
  write_gate write_driver wordline_gate
}
set kept [get_cells $names]
if { [llength $kept] != [llength $names] } {
  error "keep_cells: found [llength $kept] of the [llength $names] cells to keep"
}
set_dont_touch $kept
puts "keep_cells: [llength $kept] cells marked dont_touch"
