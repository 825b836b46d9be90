# add8 has no register, so a virtual clock times every path from the inputs to the outputs
create_clock -name vclk -period 5.0
set_clock_uncertainty -setup 0.1 [get_clocks vclk]
set_clock_uncertainty -hold 0.05 [get_clocks vclk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORTS
# The inputs are driven by the kit's buf_2 on both edges and every output carries 10 fF. The
# port budgets count from the mean clock arrival at the registers, and add8 has none, so they
# count from the virtual clock's own edge.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock vclk -max 0.5 [all_inputs]
set_input_delay -clock vclk -min 0.0 [all_inputs]
set_output_delay -clock vclk -max 0.5 [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]
