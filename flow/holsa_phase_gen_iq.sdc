# HOLSA-IQ phase generator constraints

# Clocks from the divider
# clk_q rises a quarter LO period after clk_i. The Q ring registers on its
# fall, so the paths from clk_i to clk_q are timed in 1.875 ns.
create_clock -name clk_i -period 2.5 [get_ports clk_i]
create_clock -name clk_q -period 2.5 -waveform {0.625 1.875} [get_ports clk_q]

# Derate every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pd clears every flop at once and reaches both rings only through the synchroniser, so none of its paths is timed.
set_false_path -from [get_ports pd]

# Load the outputs
set_load 0.06 [all_outputs]
set_load 0.02 [get_ports sclk]
