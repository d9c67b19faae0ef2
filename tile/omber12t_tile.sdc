# Configuration write of the tile: a word line pulses high for half a period
# while the nine bit lines hold the row's data.
create_clock -name wl -period 20 [get_ports {wl_in[*]}]

# Fabric clock, low for 1.25 ns of 4 ns. The low phase must let the precharge
# ripple through four chained dmux4 at the slowest point of the chain bench
# (1106.0 ps at ss, -40 C, 1.60 V), plus 10% for skew, with 3 fF of wire per
# hop, which the bench's row chain_dmux4_clk_low holds at 1250 ps. The tt
# Liberty alone would pass a much shorter phase.
create_clock -name clk -period 4 -waveform {0 2.75} [get_ports clk]

# The configuration is written only while clk is held high, so no path runs
# from one clock to the other.
set_clock_groups -logically_exclusive -group wl -group clk
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]

# bit lines change 2 ns after the word line rises and hold until the next rise
set_input_delay -clock wl 2 [get_ports {bl[*]}]

# The mux data inputs are domino signals of the fabric: low while clk is low,
# rising after clk rises and falling with clk.
set_input_delay -clock clk -rise 0.3 [get_ports {mux0_in[*] mux1_in[*]}]
set_input_delay -clock clk -clock_fall -fall 0 -add_delay [get_ports {mux0_in[*] mux1_in[*]}]

# a written bit must reach the fabric within the period, a mux output by the next clk rise
set_output_delay -clock wl 0 [get_ports {q[*] q_n[*]}]
set_output_delay -clock clk 0 [get_ports {mux_out[*]}]
set_load 0.005 [all_outputs]
