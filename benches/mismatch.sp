* bgr vref under mismatch, in both chopper phases
.include cells/bgr_analog.spice
.include benches/lib/normal.sp

.control
op
echo $&v(vref) > op_vref.txt
alterparam chopon=1
reset
op
echo $&v(vref) > op_vref_chop1.txt
.endc
.end
