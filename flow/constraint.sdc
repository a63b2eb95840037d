current_design controller

# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT ELECTRICALS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# SYNCHRONOUS PORTS
# comp comes from the comparator's latch, which changes only after strobe rises, so it is
# timed from the clock edge with the decision inside the first fifth of the period. The outputs
# drive the trim ladder and the comparator, which settle for 1.5 us, and the host's status pins.
set_input_delay -clock clk -max 50 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports comp]
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ASYNCHRONOUS PORTS
# The host pins and the reset have no phase to the clock: they are bounded to a tenth of the
# period from pin to register, so that a word on din arrives together with its update, and
# their hold and removal checks are removed.
set host_inputs [get_ports {rst_n mode range_a range_b din[*] update cal_start}]
set_input_delay -clock clk 0 $host_inputs
set_max_delay -ignore_clock_latency -from $host_inputs 25
set_false_path -hold -from $host_inputs
