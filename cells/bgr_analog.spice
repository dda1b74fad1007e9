* bgr_analog
.subckt bgr_analog vdda vccd vss vref test tm sel_vref sel_vbe sel_vptat m6off chop trim0 trim1 trim2 trim3 trim4
+ slope0 slope1 slope2 slope3 slope4 slope5

* BIAS
xbias vdda vss vbp vbpc vbn vbnc bgr_bias

* CORE AND AMPLIFIER
* The tap tree reads code + 32, so the sign bit's lines cross at the core.
xcore vdda vss vg tail dp dn vref vbe vptat m6off_h m6off_hb chop_h chop_hb trim0_h trim1_h trim2_h trim3_h trim4_hb
+ slope0_h slope0_hb slope1_h slope1_hb slope2_h slope2_hb slope3_h slope3_hb slope4_h slope4_hb
+ slope5_hb slope5_h bgr_core
xea vdda vss vbp vbpc vbn vbnc tail dp dn vg chop_h chop_hb bgr_ea

* TEST PATH
xmux vdda vss vref vbe vptat tap sel_vref_h sel_vref_hb sel_vbe_h sel_vbe_hb sel_vptat_h sel_vptat_hb bgr_mux
xbuf vdda vss tap test tm_h tm_hb vbp vbpc vbn vbnc bgr_buf

* LEVEL SHIFTERS
xls_tm vdda vccd vss tm tm_h tm_hb bgr_ls
xls_sel_vref vdda vccd vss sel_vref sel_vref_h sel_vref_hb bgr_ls
xls_sel_vbe vdda vccd vss sel_vbe sel_vbe_h sel_vbe_hb bgr_ls
xls_sel_vptat vdda vccd vss sel_vptat sel_vptat_h sel_vptat_hb bgr_ls
xls_m6off vdda vccd vss m6off m6off_h m6off_hb bgr_ls
xls_chop vdda vccd vss chop chop_h chop_hb bgr_ls
xls_trim0 vdda vccd vss trim0 trim0_h trim0_hb bgr_ls
xls_trim1 vdda vccd vss trim1 trim1_h trim1_hb bgr_ls
xls_trim2 vdda vccd vss trim2 trim2_h trim2_hb bgr_ls
xls_trim3 vdda vccd vss trim3 trim3_h trim3_hb bgr_ls
xls_trim4 vdda vccd vss trim4 trim4_h trim4_hb bgr_ls
xls_slope0 vdda vccd vss slope0 slope0_h slope0_hb bgr_ls
xls_slope1 vdda vccd vss slope1 slope1_h slope1_hb bgr_ls
xls_slope2 vdda vccd vss slope2 slope2_h slope2_hb bgr_ls
xls_slope3 vdda vccd vss slope3 slope3_h slope3_hb bgr_ls
xls_slope4 vdda vccd vss slope4 slope4_h slope4_hb bgr_ls
xls_slope5 vdda vccd vss slope5 slope5_h slope5_hb bgr_ls

* WIRE LOADS
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_tap tap vss 10f
cw_tm_h tm_h vss 10f
cw_tm_hb tm_hb vss 10f
cw_sel_vref_h sel_vref_h vss 10f
cw_sel_vref_hb sel_vref_hb vss 10f
cw_sel_vbe_h sel_vbe_h vss 10f
cw_sel_vbe_hb sel_vbe_hb vss 10f
cw_sel_vptat_h sel_vptat_h vss 10f
cw_sel_vptat_hb sel_vptat_hb vss 10f
cw_m6off_h m6off_h vss 10f
cw_m6off_hb m6off_hb vss 10f
cw_chop_h chop_h vss 10f
cw_chop_hb chop_hb vss 10f
cw_trim0_h trim0_h vss 10f
cw_trim0_hb trim0_hb vss 10f
cw_trim1_h trim1_h vss 10f
cw_trim1_hb trim1_hb vss 10f
cw_trim2_h trim2_h vss 10f
cw_trim2_hb trim2_hb vss 10f
cw_trim3_h trim3_h vss 10f
cw_trim3_hb trim3_hb vss 10f
cw_trim4_h trim4_h vss 10f
cw_trim4_hb trim4_hb vss 10f
cw_slope0_h slope0_h vss 10f
cw_slope0_hb slope0_hb vss 10f
cw_slope1_h slope1_h vss 10f
cw_slope1_hb slope1_hb vss 10f
cw_slope2_h slope2_h vss 10f
cw_slope2_hb slope2_hb vss 10f
cw_slope3_h slope3_h vss 10f
cw_slope3_hb slope3_hb vss 10f
cw_slope4_h slope4_h vss 10f
cw_slope4_hb slope4_hb vss 10f
cw_slope5_h slope5_h vss 10f
cw_slope5_hb slope5_hb vss 10f
.ends bgr_analog
