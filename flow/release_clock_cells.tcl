# Clock cells released for the tree

# Release the cells on the clock nets, because the tree builder must connect
# its buffers to their clock inputs. It keeps the cells themselves.
set released [get_cells {control_clock_buffer data_clock_gate data_clock_buffer}]
unset_dont_touch $released
puts "release_clock_cells: [llength $released] clock cells released for the tree"
