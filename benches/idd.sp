* bgr supply current in normal mode
.include cells/bgr_analog.spice
.param ramp=10u

* SUPPLIES
vdda_src vdda_in 0 dc {vdd} pwl(0 0 1u 0 {1u+ramp} {vdd})
rdda vdda_in vdda 1
vccd_src vccd_in 0 dc {vccd} pwl(0 0 1u 0 {1u+ramp} {vccd})
rccd vccd_in vccd 1

* CONTROLS (normal mode, reset held by the tester)
vctl ctl_in 0 0
rtm ctl_in tm 1k
rsr ctl_in sel_vref 1k
rsb ctl_in sel_vbe 1k
rsp ctl_in sel_vptat 1k
rm6 ctl_in m6off 1k
rch ctl_in chop 1k

xdut vdda vccd 0 vref test tm sel_vref sel_vbe sel_vptat m6off chop 0 0 0 0 0 0 0 0 0 0 0 bgr_analog

* LOADS
cref vref 0 5p
cpin test 0 20p
rpin test 0 10meg

* Gear integration: trapezoidal steps let the bias mirrors drift in long records
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vdda_src)
tran 1u 400u 0 1u
wrdata idd.txt i(vdda_src) v(vref)
.endc
.end
