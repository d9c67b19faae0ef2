# Deliberate test case: no clock on the word lines, so no latch D pin has a
# timed path and the timing check of the tile must fail.
set_input_transition 0.1 [all_inputs]
set_input_delay 2 [get_ports {bl[*]}]
set_load 0.005 [all_outputs]
