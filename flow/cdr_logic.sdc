# times in ps, loads in fF
source /opt/signoff/sdc.tcl

set word_period 1342
set reference_period 6400

# clocks
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk_ref -period $reference_period [get_ports clk_ref]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set din [get_ports {din[*]}]
set bus_inputs [get_ports {bus_valid bus_write bus_address[*] bus_wdata[*]}]
set word_outputs [get_ports {bus_rdata[*] code[*] band[*] icp[*] hold[*] enable fup fdn word[*] prbs_word[*] locked cal_fail}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $din $bus_inputs [get_ports rst_n]]
set_load 2.0 [all_outputs]

# The five two-flop synchronisers and the window length cross between the clocks, which are asynchronous.
# Each crossing is bounded to one word period and has no hold check.
set_max_delay $word_period -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clk_ref]
set_max_delay $word_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_word]

# rst_n asserts asynchronously and each domain releases it through its own reset synchroniser
set_input_delay 0 [get_ports rst_n]
set_max_delay $word_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# din changes at both edges of clk_word as the divider delivers it to the port, ahead of this block's clock
# tree. The byte register on the falling edge and the upper byte of word on the rising edge each get half a
# cycle, and their hold is taken against the edge at the port.
# The demultiplexer's last stage presents din at the falling edge of c1, a quarter of the word period after the
# divider toggles clk_word, so din's window is that quarter plus the two cells' difference in delay. The
# offsets are from benches/demux_timing.py at a word period of 1.342 ns on transistors (commit c9143b2): din
# changed 361 to 369 ps after an edge at ff with wire 1, the earliest, and 463 to 518 ps at ss with wire 2, the
# latest. At 2 ns the same points gave the same offsets within 1 ps.
set din_earliest [expr {$word_period / 4.0 + 25}]
set din_latest [expr {$word_period / 4.0 + 183}]
set_input_delay -clock clk_word -max $din_latest $din
set_input_delay -clock clk_word -min $din_earliest $din
set_input_delay -clock clk_word -clock_fall -add_delay -max $din_latest $din
set_input_delay -clock clk_word -clock_fall -add_delay -min $din_earliest $din

# the bus and the outputs meet clk_word registers on the chip's tree, so their budgets count from the mean arrival
set word_edge [at_mean_arrival clk_word]
set_input_delay {*}$word_edge -max [expr {0.3 * $word_period}] $bus_inputs
set_input_delay {*}$word_edge -min 0 $bus_inputs
set_output_delay {*}$word_edge -max [expr {0.3 * $word_period}] $word_outputs
set_output_delay {*}$word_edge -min 0 $word_outputs

set reference_edge [at_mean_arrival clk_ref]
set_output_delay {*}$reference_edge -max [expr {0.3 * $reference_period}] [get_ports div_reset]
set_output_delay {*}$reference_edge -min 0 [get_ports div_reset]
