# The adder has no register, so a virtual clock times every path from the inputs to the outputs.
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_load 0.01 [all_outputs]
