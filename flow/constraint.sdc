# tyrwake control logic, asap7 (ps)
current_design tyrwake_ctrl

# ref first: synthesis takes the first period it finds as its target
create_clock -name ref -period 4000 [get_ports clk]

# fdiv at its fastest, a 10 GHz ring divided by 16
create_clock -name fdiv -period 1600 [get_ports fdiv]

# The Gray count crosses to ref through two flops, and the reset reaches the fdiv counter
# asynchronously, so nothing between the two clocks is timed.
set_clock_groups -asynchronous -group ref -group fdiv

# register port and outputs on ref
set io_delay 800
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay $io_delay -clock ref $register_inputs
set_output_delay $io_delay -clock ref [all_outputs]

# comparator, window and reset inputs are asynchronous and synchronised on ref
set_false_path -from [get_ports {rst_n above below out_high out_low in_window}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
