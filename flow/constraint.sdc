current_design autoload_seq

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]

set reset_input [get_ports rst_n]
set chip_inputs [get_ports {read_en addr[*]}]
set chip_outputs [get_ports {data[*] data_valid autoload_done read_error}]
set core_inputs [get_ports {dout[*] dvalid}]
set core_outputs [get_ports {en rd a[*]}]

# the chip's own registers launch and capture on the same clock
set_input_delay -clock clk -max 10.0 $chip_inputs
set_input_delay -clock clk -min 1.0 $chip_inputs
set_output_delay -clock clk -max 10.0 $chip_outputs
set_output_delay -clock clk -min 0.0 $chip_outputs

# dout and dvalid arrive within the 40 ns access time of the read started at the previous edge, and hold
# about 1 ns after the edge that samples them
set_input_delay -clock clk -max 40.0 $core_inputs
set_input_delay -clock clk -min 1.0 $core_inputs

# the core registers rd and a at the next edge; en also gates the core's own clock
set_output_delay -clock clk -max 10.0 $core_outputs
set_output_delay -clock clk -min 0.0 $core_outputs

# rst_n is the power-on reset, asynchronous to clk; the sequencer's own two flops release it
set_false_path -from $reset_input

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $reset_input $chip_inputs $core_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
