# Deliberate test case: the tile's constraints with the latches allowed to borrow
# only 1 ns. The bit lines arrive later than that, so the borrowing margin goes
# negative and the timing check of the tile must fail.
create_clock -name wl -period 20 [get_ports {wl_in[*]}]

# fabric clock and the mux data inputs as in the tile's own constraints
create_clock -name clk -period 4 -waveform {0 2.8} [get_ports clk]
set_clock_groups -logically_exclusive -group wl -group clk
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]

set_input_delay -clock wl 2 [get_ports {bl[*]}]
set_max_time_borrow 1.0 [get_cells -filter "ref_name == omber12t__cfglatch_1" *]

set_input_delay -clock clk -rise 0.3 [get_ports {mux0_in[*] mux1_in[*]}]
set_input_delay -clock clk -clock_fall -fall 0 -add_delay [get_ports {mux0_in[*] mux1_in[*]}]

set_output_delay -clock wl 0 [get_ports {q[*] q_n[*]}]
set_output_delay -clock clk 0 [get_ports {mux_out[*]}]
set_load 0.005 [all_outputs]
