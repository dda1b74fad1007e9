* The cells of bench trim_mc
* bgr_core, extracted by the project
.subckt bgr_core vdda vss vg
.ends
