current_design bgr_tar

set period 50.0
set io_max [expr {0.3 * $period}]

# CLOCK
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty 0.2 [get_clocks sclk]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORTS
set inputs [get_ports {sdi sen rst_n}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 $outputs
set_input_delay -clock sclk -max $io_max $inputs
set_input_delay -clock sclk -min 0.0 $inputs
set_output_delay -clock sclk -max $io_max $outputs
set_output_delay -clock sclk -min 0.0 $outputs
