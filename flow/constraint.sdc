current_design halic_tmc

set clk_period 20.0
set io_delay 4.0

create_clock -name tclk -period $clk_period [get_ports tclk]

set_input_delay $io_delay -clock tclk [get_ports {tdi rst_n}]
set_output_delay $io_delay -clock tclk [get_ports tm]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
