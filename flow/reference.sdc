# Bit clock for the synthesis of the DPCSN and its reference

# Map both for the 5 ns bit clock
create_clock -name clk -period 5.0 [get_ports clk]
