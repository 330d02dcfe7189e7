# SORLI trim engine constraints

# bit clock, 8 Mb/s
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The receiver samples at the rising edge, so RXD moves late in the bit: the clock driver and
# line (5 ns of predriver and a few ns into 7 pF, taken as 10 ns), then the clock comparator and
# the latch clock to Q at their 25 ns limits. RXD cannot move before the clock rises. The wiring
# from RXD back to the engine is not included.
set_input_delay -clock clk -max 60.0 [get_ports rx_d]
set_input_delay -clock clk -min 0.0 [get_ports rx_d]

# The tester drives start from the bit clock at its rising edge and is given a quarter bit.
set_input_delay -clock clk -max [expr {$clk_period / 4.0}] [get_ports start]
set_input_delay -clock clk -min 0.0 [get_ports start]

# tx_d enters the data driver, which matches the clock driver, so it must be there before the
# clock rises. It must then hold until the receiver has sampled, at most the comparator's 25 ns
# after that rise.
set_output_delay -clock clk -max 0.0 [get_ports tx_d]
set_output_delay -clock clk -min -25.0 [get_ports tx_d]

# EN and the code move the swing rail over microseconds, and the tester reads done, fail and
# fuse_code once done has risen, so these only need to settle within the bit.
set settled_outputs [get_ports {en code[*] fuse_code[*] done fail}]
set_output_delay -clock clk -clock_fall -max 0.0 $settled_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $settled_outputs

# rst_n is asynchronous and must be released with start low. Every register's next value in
# IDLE is then its reset value, so a release at any edge is safe and removal is not timed.
# The bound keeps the reset tree within half a bit.
set_max_delay [expr {$clk_period / 2.0}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
