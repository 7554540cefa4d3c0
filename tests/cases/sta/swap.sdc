# kuio_sta_swap timing constraints: an ideal 10 ns clock with a 0.1 ns edge
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
