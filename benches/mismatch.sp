* bgr vref under mismatch
.include cells/bgr_analog.spice
.include benches/lib/normal.sp

.control
op
echo $&v(vref) > op_vref.txt
.endc
.end
