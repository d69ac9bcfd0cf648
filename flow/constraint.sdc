# Sequencer constraints, 50 MHz

current_design sequencer

set clock_period 20.0
create_clock -name CLK -period $clock_period [get_ports CLK]

# Inputs settle within a fifth of the period and may move again right after the edge
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.2 * $clock_period}] -clock CLK $inputs
set_input_delay -min 0.0 -clock CLK $inputs

# SAE is the sense-enable pulse, which starts after the rising edge and
# ends before the falling edge
set_input_delay -max [expr {0.5 * $clock_period}] -clock CLK [get_ports SAE]
set_input_delay -min 1.0 -clock CLK [get_ports SAE]

# Outputs
set_output_delay [expr {0.2 * $clock_period}] -clock CLK [all_outputs]
set_load 0.02 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
