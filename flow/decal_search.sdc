# Timing constraints of the search logic

# The flow takes the synthesis period from this line, so it is written as a number.
create_clock -name clk_sys -period 31.25 [get_ports clk_sys]
set_clock_uncertainty -setup 0.2 [get_clocks clk_sys]
set_clock_uncertainty -hold 0.05 [get_clocks clk_sys]

# The clock gate sg13g2_lgcp_1 is an integrated cell, so its Liberty times GATE against CLK and
# the gated clock is clk_sys itself, propagated through the cell.

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DEC comes from the comparator, which STROBE fires on the falling clock edge, and it settles
# within the comparator's 5 ns decision time.
set_input_delay -clock clk_sys -clock_fall -max 5.0 [get_ports dec]
set_input_delay -clock clk_sys -clock_fall -min 0.0 [get_ports dec]

# CODE, STROBE and the enables drive the analog blocks, which read them within the next clock.
set outputs [get_ports {code[*] strobe en_dtc en_pd en_comp en_rx done}]
set_output_delay -clock clk_sys -max 10.0 $outputs
set_output_delay -clock clk_sys -min 0.0 $outputs

# RST_N and EN are asynchronous. Both clear the EN synchroniser, whose release its second stage
# retimes, and EN also gates the enables, STROBE and DONE directly, so that the blocks power down
# as soon as EN falls. These paths keep a 15 ns bound, which leaves 5 ns inside the block on the
# way to an output after its 10 ns output delay. Their hold checks go, because the inputs have no
# clock to hold against.
set asynchronous [get_ports {rst_n en}]
set_input_delay -clock clk_sys 0.0 $asynchronous
set_max_delay 15.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
