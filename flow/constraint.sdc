current_design halic_tmc

set clk_period 20.0
set io_delay 4.0

create_clock -name tclk -period $clk_period [get_ports tclk]

set_input_delay $io_delay -clock tclk [get_ports {tdi rst_n}]
set_output_delay $io_delay -clock tclk [get_ports {tm trim[*]}]

# The fuse levels are static after power-up, so no path starts at trim_fuse.
set_false_path -from [get_ports {trim_fuse[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
