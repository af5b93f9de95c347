set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports CLK]

# the flops run on the output of the clock gate's AND, which CLK reaches as a propagated clock.
# No generated clock is put there, so that OpenSTA keeps its clock-gating check from the latch
# to the AND, and takes one corner's delays on both sides of the tree.

# PD is asynchronous: it clears every flop and holds the clock gate shut. On its release only
# sync[0] has D different from Q, and the synchroniser resolves that, so PD gets no timing.
set_false_path -from [get_ports PD]

set_output_delay 0 -clock clk [get_ports READY]
set_load 0.01 [get_ports READY]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {CLK PD}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
