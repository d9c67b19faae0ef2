# Deliberate test case: the bit lines change as the word line falls, so every
# latch misses its setup and the timing check of the tile must fail.
create_clock -name wl -period 20 [get_ports {wl_in[*]}]

# fabric clock and the mux data inputs as in the tile's own constraints
create_clock -name clk -period 4 -waveform {0 2.8} [get_ports clk]
set_clock_groups -logically_exclusive -group wl -group clk
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]

# bit lines change half a nanosecond after the word line falls
set_input_delay -clock wl 10.5 [get_ports {bl[*]}]

set_input_delay -clock clk -rise 0.3 [get_ports {mux0_in[*] mux1_in[*]}]
set_input_delay -clock clk -clock_fall -fall 0 -add_delay [get_ports {mux0_in[*] mux1_in[*]}]

# a written bit must reach the fabric within the period
set_output_delay -clock wl 0 [get_ports {q[*] q_n[*]}]
set_output_delay -clock clk 0 [get_ports {mux_out[*]}]
set_load 0.005 [all_outputs]
