* bgr whole circuit with its test-access register
.include cells/bgr_analog.spice
.include $ROOT/benches/lib/tar.sp
.include $ROOT/benches/lib/system_frames.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda_src vdda_in 0 pwl(0 0 10u {vdd})
rdda vdda_in vdda 1
vccd_src vccd_in 0 pwl(0 0 10u {vccd})
rccd vccd_in vccd 1

* LOGIC
xtar vccd 0 sclk sdi sen rst_n sdo tm sel_vref sel_vbe sel_vptat m6off chop trim0 trim1 trim2 trim3 trim4
+ slope0 slope1 slope2 slope3 slope4 slope5 tar_cosim
xdrive vccd 0 tm sel_vref sel_vbe sel_vptat m6off chop trim0 trim1 trim2 trim3 trim4
+ slope0 slope1 slope2 slope3 slope4 slope5
+ y_tm y_sel_vref y_sel_vbe y_sel_vptat y_m6off y_chop y_trim0 y_trim1 y_trim2 y_trim3 y_trim4
+ y_slope0 y_slope1 y_slope2 y_slope3 y_slope4 y_slope5 ctrl_drive
csdo sdo 0 1p

* MACRO
xdut vdda vccd 0 vref test y_tm y_sel_vref y_sel_vbe y_sel_vptat y_m6off y_chop
+ y_trim0 y_trim1 y_trim2 y_trim3 y_trim4 y_slope0 y_slope1 y_slope2 y_slope3 y_slope4 y_slope5 bgr_analog

* LOADS
* vpin reads the current that the macro drives into the pin load
cref vref 0 5p
vpin test pin 0
cpin pin 0 20p
rpin pin 0 10meg

* Gear integration: trapezoidal steps let the bias mirrors drift in long records
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(test) v(xdut.vbe) v(xdut.vptat) v(vdda) i(vpin)
save v(xdut.tm_h) v(xdut.tm_hb) v(xdut.sel_vref_h) v(xdut.sel_vref_hb) v(xdut.sel_vbe_h) v(xdut.sel_vbe_hb)
save v(xdut.sel_vptat_h) v(xdut.sel_vptat_hb) v(xdut.m6off_h) v(xdut.m6off_hb) v(xdut.chop_h) v(xdut.chop_hb)
save v(xdut.trim0_h) v(xdut.trim0_hb) v(xdut.trim1_h) v(xdut.trim1_hb) v(xdut.trim2_h) v(xdut.trim2_hb)
save v(xdut.trim3_h) v(xdut.trim3_hb) v(xdut.trim4_h) v(xdut.trim4_hb)
save v(xdut.slope0_h) v(xdut.slope0_hb) v(xdut.slope1_h) v(xdut.slope1_hb) v(xdut.slope2_h) v(xdut.slope2_hb)
save v(xdut.slope3_h) v(xdut.slope3_hb) v(xdut.slope4_h) v(xdut.slope4_hb) v(xdut.slope5_h) v(xdut.slope5_hb)
tran 0.1u 670u 0 0.5u
linearize
wrdata system.txt v(vref) v(test) v(xdut.vbe) v(xdut.vptat) v(vdda) i(vpin) v(xdut.tm_h) v(xdut.tm_hb) v(xdut.sel_vref_h) v(xdut.sel_vref_hb) v(xdut.sel_vbe_h) v(xdut.sel_vbe_hb) v(xdut.sel_vptat_h) v(xdut.sel_vptat_hb) v(xdut.m6off_h) v(xdut.m6off_hb) v(xdut.chop_h) v(xdut.chop_hb) v(xdut.trim0_h) v(xdut.trim0_hb) v(xdut.trim1_h) v(xdut.trim1_hb) v(xdut.trim2_h) v(xdut.trim2_hb) v(xdut.trim3_h) v(xdut.trim3_hb) v(xdut.trim4_h) v(xdut.trim4_hb) v(xdut.slope0_h) v(xdut.slope0_hb) v(xdut.slope1_h) v(xdut.slope1_hb) v(xdut.slope2_h) v(xdut.slope2_hb) v(xdut.slope3_h) v(xdut.slope3_hb) v(xdut.slope4_h) v(xdut.slope4_hb) v(xdut.slope5_h) v(xdut.slope5_hb)
.endc
.end
