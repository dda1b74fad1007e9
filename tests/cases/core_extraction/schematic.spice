* bgr_core
.subckt bgr_core vdda s1
xr4a_1 vdda r4a1 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_2 r4a1 s1 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr1_1 s1 vdda vss sky130_fd_pr__res_high_po w=2 l=36.7
.ends bgr_core
