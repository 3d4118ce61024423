current_design ott_digital

# 10 MHz conversion clock, and the ring at the highest frequency it may reach
create_clock -name clk -period 100 [get_ports clk]
create_clock -name osc -period 5 [get_ports osc]

# The two clocks are asynchronous: gate crosses through a two-flop synchroniser, and clear and the count change
# only while the clock gate is closed.
set_clock_groups -asynchronous -group clk -group osc

# The ripple stages after the first are clocked by the stage before them, so STA does not time them.
# Their own loop is exercised by the logic bench and the transistor counter on the supply bench.

# firmware and analog pins, against clk
set_input_delay 20 -clock clk [get_ports {rst_n sgood start range}]
set_output_delay 20 -clock clk [get_ports {ring_en ready done}]
set_false_path -to [get_ports count*]

set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
