# a clock is not a wire load
create_clock -period 1 [get_ports clk]
