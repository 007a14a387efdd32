# HOLSA phase generator constraints

# Clock from the LO buffer
create_clock -name clk -period 2.5 [get_ports clk]

# Derate every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pd clears every flop at once and reaches the ring only through the two-flop synchroniser, so none of its paths is timed.
set_false_path -from [get_ports pd]

# Load the outputs
# No clock captures the phases or sclk, so they get no output delay. Each switch
# line carries the drawn core's 40 fF and about 20 fF of wire, and sclk the
# ADC's 20 fF clock input that the benches give it.
set_load 0.06 [all_outputs]
set_load 0.02 [get_ports sclk]
