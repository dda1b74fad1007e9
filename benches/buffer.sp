* bgr test buffer loop gain in unity gain, from the closed loop
.param level=0.45 enable=1

* SUPPLIES
* the buffer has its own source, so its current can be read
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 1
vbuf_src vbuf_in 0 {vdd}
rbuf vbuf_in vbuf 1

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
ven en_in 0 {enable*vdd}
ren en_in en 1k
venb enb_in 0 {(1-enable)*vdd}
renb enb_in enb 1k

xbias vdda 0 vbp vbpc vbn vbnc bgr_bias
xmux vdda 0 vref vbe vptat tap sel_vref sel_vrefb sel_vbe sel_vbeb sel_vptat sel_vptatb bgr_mux
xbuf vbuf 0 tap test en enb vbp vbpc vbn vbnc bgr_buf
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

* SUPPLY CURRENT, ON AND OFF
alterparam level=1.28
reset
op
let idd_on = -i(vbuf_src)*1e6
echo "idd_on_ua = $&idd_on"
alterparam enable=0
reset
op
let idd_off = -i(vbuf_src)*1e6
echo "idd_off_ua = $&idd_off"
.endc
.end
