###############################################################################
# Created by write_sdc
###############################################################################
current_design nlb_sleep_seq
create_clock -name clk -period 10.0000 [get_ports {CLK}]
set_clock_uncertainty 0.1000 clk
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
