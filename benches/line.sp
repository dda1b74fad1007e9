* bgr vref against supply
.include cells/bgr_analog.spice
.include benches/lib/normal.sp

.control
set wr_singlescale
set wr_vecnames
dc vdda_src 3.0 3.6 0.05
wrdata line.txt v(vref)
option temp=-40
dc vdda_src 3.0 3.6 0.05
wrdata line_cold.txt v(vref)
option temp=105
dc vdda_src 3.0 3.6 0.05
wrdata line_hot.txt v(vref)
.endc
.end
