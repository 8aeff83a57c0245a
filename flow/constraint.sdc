# Sleep sequencer constraints, at the macro pins

current_design nlb_sleep_seq

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# Pins driven and loaded as in the benches
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SLEEP and RST_N are launched just after a rising edge of CLK (50 ps in the
# benches), and the periphery takes READY and CLAMP at the rising edge.
set inputs [get_ports {SLEEP RST_N}]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.05 $inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5 % derate on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
