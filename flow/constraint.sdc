# crest_ladder_seq at 50 MHz
set period 20.0
set io_delay [expr {$period / 5.0}]

create_clock -name clk -period $period [get_ports clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# The settings are registers of the microcontroller, timed as ordinary synchronous inputs.
set sync_inputs [get_ports {enable sleep amplitude* step_ticks* dead_ticks* test_mode test_level* dwell_ticks*}]
set_input_delay $io_delay -clock clk $sync_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# rst_n is asynchronous and only clears the synchronisers. Its zero input delay is
# overridden by a bound on its wire, and it gets no hold or removal check.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
