set period 25.0
set port_delay 5.0

create_clock -name clk -period $period [get_ports clk]

# kit buffers on every input, code bits into the DAC's buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay $port_delay -clock clk [get_ports thr*]
set_output_delay $port_delay -clock clk [all_outputs]

# comp and rst_n are asynchronous and synchronised inside: bounded to one period, no hold check
set_input_delay 0 -clock clk [get_ports {comp rst_n}]
set_max_delay $period -ignore_clock_latency -from [get_ports {comp rst_n}]
set_false_path -hold -from [get_ports {comp rst_n}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
