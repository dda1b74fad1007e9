current_design bgr_tar
create_clock -name sclk -period 50.0000 [get_ports {sclk}]
set_propagated_clock [get_clocks {sclk}]
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -late 1.0500
