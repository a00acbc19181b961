# ----------------------------------------------------------------------------
# orcette_search.sdc   timing constraints of the trim search
# ----------------------------------------------------------------------------

current_design orcette_search

# Clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set inputs [get_ports {rst_n start mode q pins[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# Comparator answer
# q moves no sooner than 5 ns after latch rises, is settled by 8 ns, and is
# read on the next edge only.
set_input_delay -clock clk -max 8.0 [get_ports q]
set_input_delay -clock clk -min 5.0 [get_ports q]

# Asynchronous inputs
# start, mode and rst_n reach only their own synchronisers. The pins are
# static settings that go straight to the code flops, and a flop caught by
# a change settles within a cycle. Each keeps a bound on its wiring in
# place of a setup check, and its hold check is dropped.
set asynchronous [get_ports {rst_n start mode pins[*]}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Outputs to the analog blocks
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
