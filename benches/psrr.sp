* bgr supply rejection
.include cells/bgr_analog.spice
.include benches/lib/normal.sp

.control
set wr_singlescale
set wr_vecnames
op
echo $&v(vref) > op_vref.txt
alter @vdda_src[acmag] = 1
ac dec 10 0.1 1e6
let re_vref = real(v(vref))
let im_vref = imag(v(vref))
wrdata psrr.txt re_vref im_vref
.endc
.end
