* bgr trim codes in normal mode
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
alterparam slopecode = 0
alterparam trimcode = 15
reset
op
wrdata knee_code15.txt v(vref)
.endc
.end
