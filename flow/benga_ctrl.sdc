current_design benga_ctrl

# VIRTUAL CLOCK
# The block has no clock. Its inputs are static microcontroller pins and its
# outputs switch bias, common-mode and capacitor-bank circuits that take
# microseconds to settle, so 4 ns from any input to any output is ample.
# The input and output delays take the rest of a 10 ns virtual period.
set clk_period 10
set port_delay 3
create_clock -name vclk -period $clk_period

set_input_delay -max $port_delay -clock vclk [all_inputs]
set_input_delay -min 0 -clock vclk [all_inputs]
set_output_delay -max $port_delay -clock vclk [all_outputs]
set_output_delay -min 0 -clock vclk [all_outputs]

# PORT LOADS
# The outputs drive switch gates in the analog core through long wires,
# for which 50 fF is a generous estimate.
set_input_transition 0.5 [all_inputs]
set_load 0.05 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
