# RETIME BUDGET
set retime_hold 0.05   ;# positive bound on the transistor retime's measured hold of -0.02 to -0.06 ns
set clock_skew 0.10    ;# DWA clock pin against the retimes' clock, both on the buffered net ck

# CLOCK
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports {in[7]}]

# PORTS
# Thermometer code and rst_n come 2 ns after the rising edge, and the retimes take the
# outputs on the falling edge.
set_input_delay 2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 1.5 -max -clock clk -clock_fall [all_outputs]

# A hold of h after the capturing edge is a -min of -h, so a negative value here
# holds every output for the retime hold plus the skew after the falling edge.
set_output_delay [expr {-($retime_hold + $clock_skew)}] -min -clock clk -clock_fall [all_outputs]
