# Test case: the bit lines change 3 ns later than in the tile's own constraints.
# Every latch still borrows within its limit, so the check passes, and the
# borrowing margin must come out 3 ns below that of the tile's constraints.
create_clock -name wl -period 20 [get_ports {wl_in[*]}]
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]

set_input_delay -clock wl 5 [get_ports {bl[*]}]

set_output_delay -clock wl 0 [all_outputs]
set_load 0.005 [all_outputs]
