# Deliberate test case: the bit lines change as the word line falls, so every
# latch misses its setup and the timing check of the tile must fail.
create_clock -name wl -period 20 [get_ports {wl_in[*]}]
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]

# bit lines change half a nanosecond after the word line falls
set_input_delay -clock wl 10.5 [get_ports {bl[*]}]

# a written bit must reach the fabric within the period
set_output_delay -clock wl 0 [all_outputs]
set_load 0.005 [all_outputs]
