* bgr restart after a supply outage or dip
.include cells/bgr_analog.spice

* SUPPLIES
* vdda ramps up from 0 V and runs until 100 us. Each case then takes it from its running level to
* the case's level in 2 us, holds it there and brings it back on the 10 us ramp, and the next case
* starts 80 us after the ramp: 5, 20 and 100 us at 0 V, then 20 us at 0.3 V and at 0.6 V.
vdda_src vdda_in 0 pwl(0 0 1u 0 11u {vdd}
+ 100u {vdd} 102u 0 107u 0 117u {vdd}
+ 197u {vdd} 199u 0 219u 0 229u {vdd}
+ 309u {vdd} 311u 0 411u 0 421u {vdd}
+ 501u {vdd} 503u 0.3 523u 0.3 533u {vdd}
+ 613u {vdd} 615u 0.6 635u 0.6 645u {vdd})
rdda vdda_in vdda 1
vccd_src vccd_in 0 {vccd}
rccd vccd_in vccd 1

* CONTROLS (normal mode, code 0)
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
save v(vref) v(vdda)
tran 0.1u 725u 0 0.5u
wrdata restart.txt v(vref) v(vdda)
.endc
.end
