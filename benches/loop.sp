* bgr loop gain by double injection at vg, both chopper phases
.include cells/bgr_analog.spice
.param vinj=1 iinj=0 chopon=0

* SUPPLIES
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 1
vccd_src vccd_in 0 {vccd}
rccd vccd_in vccd 1

* CONTROLS
vlow low_in 0 0
rtm low_in tm 1k
rsel low_in sel 1k
rm6 low_in m6off 1k
vch ch_in 0 {chopon*vccd}
rch ch_in chop 1k

* MACRO
* the operating point, which must agree with the opened copy below
xdut vdda vccd 0 macro_vref macro_test tm sel sel sel m6off chop 0 0 0 0 0 0 0 0 0 0 0 bgr_analog
cmacro_ref macro_vref 0 5p
cmacro_pin macro_test 0 20p
rmacro_pin macro_test 0 10meg

* COPY OPENED AT VG
* bgr_analog wired out by hand, because the probe must cut vg between bgr_ea and bgr_core
xbias vdda 0 vbp vbpc vbn vbnc bgr_bias
xcore vdda 0 vg tail dp dn vref vbe vptat m6off_h m6off_hb chop_h chop_hb 0 0 0 0 vdda
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 bgr_core
xea vdda 0 vbp vbpc vbn vbnc tail dp dn vge chop_h chop_hb bgr_ea
vprobe vg vge dc 0 ac {vinj}
iprobe 0 vg dc 0 ac {iinj}
xmux vdda 0 vref vbe vptat tap sel_h sel_hb sel_h sel_hb sel_h sel_hb bgr_mux
xbuf vdda 0 tap test tm_h tm_hb vbp vbpc vbn vbnc bgr_buf
xls_tm vdda vccd 0 tm tm_h tm_hb bgr_ls
xls_sel vdda vccd 0 sel sel_h sel_hb bgr_ls
xls_m6off vdda vccd 0 m6off m6off_h m6off_hb bgr_ls
xls_chop vdda vccd 0 chop chop_h chop_hb bgr_ls
cw_vbp vbp 0 10f
cw_vbpc vbpc 0 10f
cw_vbn vbn 0 10f
cw_vbnc vbnc 0 10f
cw_tap tap 0 10f
cref vref 0 5p
cpin test 0 20p
rpin test 0 10meg

.control
set wr_singlescale
set wr_vecnames
foreach phase 0 1
  alterparam chopon=$phase
  alterparam vinj=1
  alterparam iinj=0
  reset
  op
  echo $&v(vref) $&v(macro_vref) > op_chop{$phase}.txt
  ac dec 20 0.1 1e8
  set first = $curplot
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 20 0.1 1e8
  let v1_re = real({$first}.v(vg))
  let v1_im = imag({$first}.v(vg))
  let i1_re = real({$first}.vprobe#branch)
  let i1_im = imag({$first}.vprobe#branch)
  let v2_re = real(v(vg))
  let v2_im = imag(v(vg))
  let i2_re = real(vprobe#branch)
  let i2_im = imag(vprobe#branch)
  wrdata loop_chop{$phase}.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
end
.endc
.end
