# Test case: the bit lines change 3 ns later than in the tile's own constraints.
# Every latch still borrows within its limit, so the check passes, and the
# borrowing margin must come out 3 ns below that of the tile's constraints.
create_clock -name wl -period 20 [get_ports {wl_in[*]}]

# fabric clock and the mux data inputs as in the tile's own constraints
create_clock -name clk -period 4 -waveform {0 2.8} [get_ports clk]
set_clock_groups -logically_exclusive -group wl -group clk
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]

set_input_delay -clock wl 5 [get_ports {bl[*]}]

set_input_delay -clock clk -rise 0.3 [get_ports {mux0_in[*] mux1_in[*]}]
set_input_delay -clock clk -clock_fall -fall 0 -add_delay [get_ports {mux0_in[*] mux1_in[*]}]

set_output_delay -clock wl 0 [get_ports {q[*] q_n[*]}]
set_output_delay -clock clk 0 [get_ports {mux_out[*]}]
set_load 0.005 [all_outputs]
