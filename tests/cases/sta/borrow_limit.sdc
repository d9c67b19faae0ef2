# Deliberate test case: the tile's constraints with the latches allowed to borrow
# only 1 ns. The bit lines arrive later than that, so the borrowing margin goes
# negative and the timing check of the tile must fail.
create_clock -name wl -period 20 [get_ports {wl_in[*]}]
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]

set_input_delay -clock wl 2 [get_ports {bl[*]}]
set_max_time_borrow 1.0 [get_cells -filter "ref_name == omber12t__cfglatch_1" *]

set_output_delay -clock wl 0 [all_outputs]
set_load 0.005 [all_outputs]
