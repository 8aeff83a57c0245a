current_design nlb_sleep_seq
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -late -cell_delay 1.0500
set_timing_derate -early -net_delay 0.9700
set_timing_derate -late -net_delay -clock 1.0800
set_timing_derate -late -net_delay -data 1.0600
