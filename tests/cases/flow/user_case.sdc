# Case: clock of the user's design
create_clock -name clk -period 10 [get_ports clk]
