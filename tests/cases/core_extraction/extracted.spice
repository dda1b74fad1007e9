* bgr_core, extracted by Magic
.subckt bgr_core vdda s1
X0 vdda net_1 sky130_fd_pr__res_generic_po w=1 l=111.68
X1 net_1 s1 sky130_fd_pr__res_generic_po w=1 l=111.68
X2 vdda vdda sky130_fd_pr__res_generic_po w=1 l=111.68
X3 s1 vdda vss sky130_fd_pr__res_high_po w=2 l=36.7
X4 vdda s1 vss sky130_fd_pr__res_high_po_0p69 l=1
Cw0 net_1 vss 1e-15
.ends bgr_core
