* bgr slope codes in normal mode
.include cells/bgr_analog.spice
.include benches/lib/normal.sp

.control
set wr_singlescale
set wr_vecnames
foreach code 0 31 -32 -22
  alterparam slopecode = $code
  reset
  op
  wrdata slope_code{$code}.txt v(vref)
end
.endc
.end
