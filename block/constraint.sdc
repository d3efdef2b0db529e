# Constraints of the routed block

# Define the virtual clock
create_clock -name vclk -period 10.0

# Budget the ports
set_input_delay 2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]
