* bgr test buffer loop gain in unity gain, from the closed loop
.param level=0.45

* SUPPLY
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 1

* TAPS
* the selected tap carries the level and the AC drive
vref_src vref 0 dc {level} ac 1
vbe_src vbe 0 0.65
vptat_src vptat 0 0.95

* CONTROLS
vhigh high_in 0 {vdd}
vlow low_in 0 0
rsr high_in sel_vref 1k
rsrb low_in sel_vrefb 1k
rsb low_in sel_vbe 1k
rsbb high_in sel_vbeb 1k
rsp low_in sel_vptat 1k
rspb high_in sel_vptatb 1k
ren high_in en 1k
renb low_in enb 1k

xbias vdda 0 vbp vbpc vbn vbnc bgr_bias
xmux vdda 0 vref vbe vptat tap sel_vref sel_vrefb sel_vbe sel_vbeb sel_vptat sel_vptatb bgr_mux
xbuf vdda 0 tap test en enb vbp vbpc vbn vbnc bgr_buf
cw_tap tap 0 10f

* PIN LOAD
cpin test 0 20p
rpin test 0 10meg

* The buffer closes its loop inside the cell, so the loop gain is taken from
* the closed-loop gain H = test / tap as L = H / (1 - H).
.control
set wr_singlescale
set wr_vecnames
save v(tap) v(test)
foreach level 0.45 1.28
  foreach deg -40 27 105
    alterparam level=$level
    reset
    option temp=$deg
    op
    wrdata op_{$level}_{$deg}.txt v(tap) v(test)
    ac dec 40 10 1g
    let h_re = real(v(test)/v(tap))
    let h_im = imag(v(test)/v(tap))
    wrdata h_{$level}_{$deg}.txt h_re h_im
  end
end
.endc
.end
