Test-access register in d_cosim, written through PWL sources
.include $ROOT/benches/lib/tar.sp
.include $ROOT/benches/lib/tar_demo_frames.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
vsupply vccd_source 0 {vccd}
rsupply vccd_source vccd 1

* REGISTER AND DRIVERS
xtar vccd 0 sclk sdi sen rst_n sdo tm sel_vref sel_vbe sel_vptat m6off chop trim0 trim1 trim2 trim3 trim4
+ slope0 slope1 slope2 slope3 slope4 slope5 tar_cosim
xdrive vccd 0 tm sel_vref sel_vbe sel_vptat m6off chop trim0 trim1 trim2 trim3 trim4
+ slope0 slope1 slope2 slope3 slope4 slope5
+ y_tm y_sel_vref y_sel_vbe y_sel_vptat y_m6off y_chop y_trim0 y_trim1 y_trim2 y_trim3 y_trim4
+ y_slope0 y_slope1 y_slope2 y_slope3 y_slope4 y_slope5 ctrl_drive

* LOADS
* Each driver output carries about the input of one level shifter.
cy_tm y_tm 0 5f
cy_sel_vref y_sel_vref 0 5f
cy_sel_vbe y_sel_vbe 0 5f
cy_sel_vptat y_sel_vptat 0 5f
cy_m6off y_m6off 0 5f
cy_chop y_chop 0 5f
cy_trim0 y_trim0 0 5f
cy_trim1 y_trim1 0 5f
cy_trim2 y_trim2 0 5f
cy_trim3 y_trim3 0 5f
cy_trim4 y_trim4 0 5f
cy_slope0 y_slope0 0 5f
cy_slope1 y_slope1 0 5f
cy_slope2 y_slope2 0 5f
cy_slope3 y_slope3 0 5f
cy_slope4 y_slope4 0 5f
cy_slope5 y_slope5 0 5f
csdo sdo 0 1p

.control
save v(vccd) v(sdo) v(y_tm) v(y_sel_vref) v(y_sel_vbe) v(y_sel_vptat) v(y_m6off) v(y_chop)
save v(y_trim0) v(y_trim1) v(y_trim2) v(y_trim3) v(y_trim4)
save v(y_slope0) v(y_slope1) v(y_slope2) v(y_slope3) v(y_slope4) v(y_slope5)
tran 1n 10.5u

* Samples after reset (a), after the first frame (b), after the dropped 15-bit frame (c) and after the last frame (d)
meas tran supply find v(vccd) at=1.5u
let low = 0.1 * supply
let high = 0.9 * supply

meas tran tm_a find v(y_tm) at=1.5u
meas tran vref_a find v(y_sel_vref) at=1.5u
meas tran vbe_a find v(y_sel_vbe) at=1.5u
meas tran vptat_a find v(y_sel_vptat) at=1.5u
meas tran m6off_a find v(y_m6off) at=1.5u
meas tran chop_a find v(y_chop) at=1.5u
meas tran sdo_a find v(sdo) at=1.5u
meas tran trim0_a find v(y_trim0) at=1.5u
meas tran trim1_a find v(y_trim1) at=1.5u
meas tran trim2_a find v(y_trim2) at=1.5u
meas tran trim3_a find v(y_trim3) at=1.5u
meas tran trim4_a find v(y_trim4) at=1.5u
meas tran slope0_a find v(y_slope0) at=1.5u
meas tran slope1_a find v(y_slope1) at=1.5u
meas tran slope2_a find v(y_slope2) at=1.5u
meas tran slope3_a find v(y_slope3) at=1.5u
meas tran slope4_a find v(y_slope4) at=1.5u
meas tran slope5_a find v(y_slope5) at=1.5u

meas tran tm_b find v(y_tm) at=4.5u
meas tran vref_b find v(y_sel_vref) at=4.5u
meas tran vbe_b find v(y_sel_vbe) at=4.5u
meas tran vptat_b find v(y_sel_vptat) at=4.5u
meas tran m6off_b find v(y_m6off) at=4.5u
meas tran chop_b find v(y_chop) at=4.5u
meas tran sdo_b find v(sdo) at=4.5u
meas tran trim0_b find v(y_trim0) at=4.5u
meas tran trim1_b find v(y_trim1) at=4.5u
meas tran trim2_b find v(y_trim2) at=4.5u
meas tran trim3_b find v(y_trim3) at=4.5u
meas tran trim4_b find v(y_trim4) at=4.5u
meas tran slope0_b find v(y_slope0) at=4.5u
meas tran slope1_b find v(y_slope1) at=4.5u
meas tran slope2_b find v(y_slope2) at=4.5u
meas tran slope3_b find v(y_slope3) at=4.5u
meas tran slope4_b find v(y_slope4) at=4.5u
meas tran slope5_b find v(y_slope5) at=4.5u

meas tran tm_c find v(y_tm) at=7.5u
meas tran vref_c find v(y_sel_vref) at=7.5u
meas tran vbe_c find v(y_sel_vbe) at=7.5u
meas tran vptat_c find v(y_sel_vptat) at=7.5u
meas tran m6off_c find v(y_m6off) at=7.5u
meas tran chop_c find v(y_chop) at=7.5u
meas tran sdo_c find v(sdo) at=7.5u
meas tran trim0_c find v(y_trim0) at=7.5u
meas tran trim1_c find v(y_trim1) at=7.5u
meas tran trim2_c find v(y_trim2) at=7.5u
meas tran trim3_c find v(y_trim3) at=7.5u
meas tran trim4_c find v(y_trim4) at=7.5u
meas tran slope0_c find v(y_slope0) at=7.5u
meas tran slope1_c find v(y_slope1) at=7.5u
meas tran slope2_c find v(y_slope2) at=7.5u
meas tran slope3_c find v(y_slope3) at=7.5u
meas tran slope4_c find v(y_slope4) at=7.5u
meas tran slope5_c find v(y_slope5) at=7.5u

meas tran tm_d find v(y_tm) at=10.4u
meas tran vref_d find v(y_sel_vref) at=10.4u
meas tran vbe_d find v(y_sel_vbe) at=10.4u
meas tran vptat_d find v(y_sel_vptat) at=10.4u
meas tran m6off_d find v(y_m6off) at=10.4u
meas tran chop_d find v(y_chop) at=10.4u
meas tran sdo_d find v(sdo) at=10.4u
meas tran trim0_d find v(y_trim0) at=10.4u
meas tran trim1_d find v(y_trim1) at=10.4u
meas tran trim2_d find v(y_trim2) at=10.4u
meas tran trim3_d find v(y_trim3) at=10.4u
meas tran trim4_d find v(y_trim4) at=10.4u
meas tran slope0_d find v(y_slope0) at=10.4u
meas tran slope1_d find v(y_slope1) at=10.4u
meas tran slope2_d find v(y_slope2) at=10.4u
meas tran slope3_d find v(y_slope3) at=10.4u
meas tran slope4_d find v(y_slope4) at=10.4u
meas tran slope5_d find v(y_slope5) at=10.4u

* EXPECTED LEVELS
let miss_a = (tm_a gt low) + (vref_a gt low) + (vbe_a gt low) + (vptat_a gt low)
let miss_a = miss_a + (m6off_a gt low) + (chop_a gt low) + (sdo_a gt low)
let miss_b = (tm_b lt high) + (vref_b gt low) + (vbe_b lt high) + (vptat_b gt low)
let miss_b = miss_b + (m6off_b gt low) + (chop_b lt high) + (sdo_b gt low)
let miss_c = (tm_c lt high) + (vref_c gt low) + (vbe_c lt high) + (vptat_c gt low)
let miss_c = miss_c + (m6off_c gt low) + (chop_c lt high) + (sdo_c lt high)
let miss_d = (tm_d lt high) + (vref_d gt low) + (vbe_d gt low) + (vptat_d lt high)
let miss_d = miss_d + (m6off_d lt high) + (chop_d gt low) + (sdo_d lt high)

* trim code 0 until the last frame writes 01011
let miss_a = miss_a + (trim0_a gt low) + (trim1_a gt low) + (trim2_a gt low) + (trim3_a gt low) + (trim4_a gt low)
let miss_b = miss_b + (trim0_b gt low) + (trim1_b gt low) + (trim2_b gt low) + (trim3_b gt low) + (trim4_b gt low)
let miss_c = miss_c + (trim0_c gt low) + (trim1_c gt low) + (trim2_c gt low) + (trim3_c gt low) + (trim4_c gt low)
let miss_d = miss_d + (trim0_d lt high) + (trim1_d lt high) + (trim2_d gt low) + (trim3_d lt high) + (trim4_d gt low)

* slope code 0 until the last frame writes 101010 (-22)
let miss_a = miss_a + (slope0_a gt low) + (slope1_a gt low) + (slope2_a gt low)
let miss_a = miss_a + (slope3_a gt low) + (slope4_a gt low) + (slope5_a gt low)
let miss_b = miss_b + (slope0_b gt low) + (slope1_b gt low) + (slope2_b gt low)
let miss_b = miss_b + (slope3_b gt low) + (slope4_b gt low) + (slope5_b gt low)
let miss_c = miss_c + (slope0_c gt low) + (slope1_c gt low) + (slope2_c gt low)
let miss_c = miss_c + (slope3_c gt low) + (slope4_c gt low) + (slope5_c gt low)
let miss_d = miss_d + (slope0_d gt low) + (slope1_d lt high) + (slope2_d gt low)
let miss_d = miss_d + (slope3_d lt high) + (slope4_d gt low) + (slope5_d lt high)
let failures = miss_a + miss_b + miss_c + miss_d
echo "tar_demo_failures = $&failures"
.endc
.end
