* bgr_bias
.subckt bgr_bias vdda vss vbp vbpc vbn vbnc

* REFERENCE LOOP
* The loop holds the gate of the unit sink xn1 across the resistor, so the unit
* current is VGS / R. A beta multiplier spreads 2.8:1 over corners and
* temperature with these devices; VGS / R spreads 1.6:1, because the
* high-threshold corner is also the high-resistance one.
xp1 p1 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc1 b vbpc p1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc1 b vbnc n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 n1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* uncascoded diode; its cascode would need vbpc before the loop runs
xp2 vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide follower keeps b low enough for xp1 and xpc1 at 3.0 V
xn2 vbp b vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RESISTOR
* about 1.07 MOhm, so VGS of the unit sink gives 1 uA
xr1 vbn r1 vss sky130_fd_pr__res_high_po w=1 l=330
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=330
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=330
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=330
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=330
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=330
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=1 l=330
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=1 l=330
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=1 l=330
xr10 r9 vss vss sky130_fd_pr__res_high_po w=1 l=330

* NMOS CASCODE BIAS
* The top device copies the cascode and the triode device under it sets the
* 0.3 V left across the unit sink.
xp3 vbnc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnct vbnc vbnc sn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncb sn vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=20 ad=0.522 as=0.522 pd=4.18 ps=4.18

* PMOS CASCODE BIAS
* same scheme, 0.3 to 0.4 V across the unit source
xn4 vbpc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpct vbpc vbpc sp vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcb sp vbpc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOOP COMPENSATION
* The follower path through xp2 and xp1 is positive feedback and outruns the
* sink xn1 above the corner of R and vbn's capacitance. The capacitor on b makes
* that node dominant and the one on vbp slows the mirror, for 64 to 68 deg.
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp vdda vbp sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* START-UP
* While vbn is low, the long pull-up holds y high. xsi then lifts b, which
* turns on xn2, and xsv pulls vbpc down, because the cascode stack has no
* current before vbn rises. Once the unit current flows, xsk holds y near vss.
* The pull-up has its gate on vbn, so it draws about 0.1 uA when running.
xsu1 vdda vbn su1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu2 su1 vbn su2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu3 su2 vbn y vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsk y vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsi vdda y b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv vbpc y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_p1 p1 vss 2f
cw_b b vss 2f
cw_n1 n1 vss 2f
cw_sn sn vss 2f
cw_sp sp vss 2f
cw_su1 su1 vss 2f
cw_su2 su2 vss 2f
cw_y y vss 2f
cw_r1 r1 vss 2f
cw_r2 r2 vss 2f
cw_r3 r3 vss 2f
cw_r4 r4 vss 2f
cw_r5 r5 vss 2f
cw_r6 r6 vss 2f
cw_r7 r7 vss 2f
cw_r8 r8 vss 2f
cw_r9 r9 vss 2f
.ends bgr_bias
