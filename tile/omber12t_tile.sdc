# Configuration write of the tile: a word line pulses high for half a period
# while the nine bit lines hold the row's data.
create_clock -name wl -period 20 [get_ports {wl_in[*]}]
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]

# bit lines change 2 ns after the word line rises and hold until the next rise
set_input_delay -clock wl 2 [get_ports {bl[*]}]

# a written bit must reach the fabric within the period
set_output_delay -clock wl 0 [all_outputs]
set_load 0.005 [all_outputs]
