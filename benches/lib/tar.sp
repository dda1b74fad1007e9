* TEST-ACCESS REGISTER
* vccd is a port for the netlist's sake. XSPICE bridges cannot follow a node, so their levels come from the corner's vccd parameter.
.subckt tar_cosim vccd vss sclk sdi sen rst_n sdo tm sel_vref sel_vbe sel_vptat m6off chop trim0 trim1 trim2 trim3 trim4
+ slope0 slope1 slope2 slope3 slope4 slope5
ain [%vd(sclk vss) %vd(sdi vss) %vd(sen vss) %vd(rst_n vss)] [d_sclk d_sdi d_sen d_rst_n] tar_in
aregister [d_sclk d_sdi d_sen d_rst_n]
+ [d_sdo d_tm d_sel_vref d_sel_vbe d_sel_vptat d_m6off d_chop d_trim0 d_trim1 d_trim2 d_trim3 d_trim4
+ d_slope0 d_slope1 d_slope2 d_slope3 d_slope4 d_slope5] tar_rtl
aout [d_sdo d_tm d_sel_vref d_sel_vbe d_sel_vptat d_m6off d_chop d_trim0 d_trim1 d_trim2 d_trim3 d_trim4
+ d_slope0 d_slope1 d_slope2 d_slope3 d_slope4 d_slope5]
+ [%vd(sdo vss) %vd(tm vss) %vd(sel_vref vss) %vd(sel_vbe vss) %vd(sel_vptat vss) %vd(m6off vss) %vd(chop vss)
+ %vd(trim0 vss) %vd(trim1 vss) %vd(trim2 vss) %vd(trim3 vss) %vd(trim4 vss)
+ %vd(slope0 vss) %vd(slope1 vss) %vd(slope2 vss) %vd(slope3 vss) %vd(slope4 vss) %vd(slope5 vss)] tar_out

* One threshold with no band between 0 and 1, because an unknown state on sclk would be a second clock edge in Verilog.
.model tar_in adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=1n fall_delay=1n)

* Built by make cosim from rtl/bgr_tar.sv and benches/lib/bgr_tar_cosim.sv
.model tar_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/bgr_tar.vvp"])

.model tar_out dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2} input_load=1f t_rise=1n t_fall=1n)
.ends

* CONTROL DRIVERS
* The kit's buffer netlists are included at run time from the PDK.
* a1 to a6 are the test lines, a7 to a11 the trim bits 0 to 4, a12 to a17 the slope bits 0 to 5.
.subckt ctrl_drive vccd vss a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17
+ y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17
xbuf1 a1 vss vss vccd vccd y1 sky130_fd_sc_hd__buf_2
xbuf2 a2 vss vss vccd vccd y2 sky130_fd_sc_hd__buf_2
xbuf3 a3 vss vss vccd vccd y3 sky130_fd_sc_hd__buf_2
xbuf4 a4 vss vss vccd vccd y4 sky130_fd_sc_hd__buf_2
xbuf5 a5 vss vss vccd vccd y5 sky130_fd_sc_hd__buf_2
xbuf6 a6 vss vss vccd vccd y6 sky130_fd_sc_hd__buf_2
xbuf7 a7 vss vss vccd vccd y7 sky130_fd_sc_hd__buf_2
xbuf8 a8 vss vss vccd vccd y8 sky130_fd_sc_hd__buf_2
xbuf9 a9 vss vss vccd vccd y9 sky130_fd_sc_hd__buf_2
xbuf10 a10 vss vss vccd vccd y10 sky130_fd_sc_hd__buf_2
xbuf11 a11 vss vss vccd vccd y11 sky130_fd_sc_hd__buf_2
xbuf12 a12 vss vss vccd vccd y12 sky130_fd_sc_hd__buf_2
xbuf13 a13 vss vss vccd vccd y13 sky130_fd_sc_hd__buf_2
xbuf14 a14 vss vss vccd vccd y14 sky130_fd_sc_hd__buf_2
xbuf15 a15 vss vss vccd vccd y15 sky130_fd_sc_hd__buf_2
xbuf16 a16 vss vss vccd vccd y16 sky130_fd_sc_hd__buf_2
xbuf17 a17 vss vss vccd vccd y17 sky130_fd_sc_hd__buf_2
.ends
