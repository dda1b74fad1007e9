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
xtar vccd 0 sclk sdi sen rst_n sdo tm sel_vref sel_vbe sel_vptat m6off chop tar_cosim
xdrive vccd 0 tm sel_vref sel_vbe sel_vptat m6off chop
+ y_tm y_sel_vref y_sel_vbe y_sel_vptat y_m6off y_chop ctrl_drive
csdo sdo 0 1p

* MACRO
xdut vdda vccd 0 vref test y_tm y_sel_vref y_sel_vbe y_sel_vptat y_m6off y_chop bgr_analog

* LOADS
cref vref 0 5p
cpin test 0 20p
rpin test 0 10meg

* Gear integration: trapezoidal steps let the bias mirrors drift in long records
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(test) v(xdut.vbe) v(xdut.vptat)
tran 0.1u 340u 0 0.5u
linearize v(vref) v(test) v(xdut.vbe) v(xdut.vptat)
wrdata system.txt v(vref) v(test) v(xdut.vbe) v(xdut.vptat)
.endc
.end
