current_design rx_seq

# tester strobe
# a tester gives 10 MHz easily, and every dwell of the test lasts many strobe
# periods, so a faster strobe would save no test time
create_clock -name TSTROBE -period 100 [get_ports TSTROBE]
set_clock_uncertainty -setup 0.2 [get_clocks TSTROBE]
set_clock_uncertainty -hold 0.1 [get_clocks TSTROBE]

# derates
# set here rather than in the timing script, so that the flow repairs against them too
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
# 20 fF stands for the generator's input inverters and the route to them
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {TEST_EN RST_N TSTROBE}]
set_load 0.02 [all_outputs]

# test enable
# The tester changes TEST_EN only in the middle half of the strobe period, so
# it settles 25 ns ahead of a strobe and holds for 25 ns after it. Port delays
# count from the strobe at its pin, where the tester places its edges, and not
# from the mean arrival at the registers.
set_input_delay -clock TSTROBE -max 75 [get_ports TEST_EN]
set_input_delay -clock TSTROBE -min 25 [get_ports TEST_EN]

# outputs to the generator
# the generator's clock mux and Johnson counter get the second half of the
# strobe period to settle, so every output must be valid 50 ns after the strobe
set_output_delay -clock TSTROBE -max 50 [all_outputs]
set_output_delay -clock TSTROBE -min 0 [all_outputs]

# reset
# RST_N is asynchronous to the strobe. Its hold and removal checks are cut, and
# its delay to the registers is bounded at 10 ns instead, well inside the 25 ns
# that the tester keeps between a release and a strobe. The zero input delay
# only gives the port a clock, and the path through LORST keeps the budget of
# the other outputs.
set_input_delay -clock TSTROBE 0 [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
set_max_delay -ignore_clock_latency 10 -from [get_ports RST_N] -to [all_registers]
