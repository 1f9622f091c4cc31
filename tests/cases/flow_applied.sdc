current_design cdr_logic
create_clock -name clk_word -period 1342.0000 [get_ports {clk_word}]
set_propagated_clock [get_clocks {clk_word}]
set_load -pin_load 2.0000 [get_ports {locked}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
