* bgr_mux
.subckt bgr_mux vdda vss vref vbe vptat out sel_vref sel_vrefb sel_vbe sel_vbeb sel_vptat sel_vptatb

* TRANSMISSION GATES
* The taps sit at 0.45 to 1.28 V, so an off NMOS sees a negative VGS and an
* off PMOS a VGS of about -2 V. Leakage into an unselected tap is then set by
* the junctions, a few pA at 105 C, against the core's 3 uA.
xnref vref sel_vref out vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref vref sel_vrefb out vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbe vbe sel_vbe out vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbe vbe sel_vbeb out vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnptat vptat sel_vptat out vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpptat vptat sel_vptatb out vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cw_out out vss 10f
.ends bgr_mux
