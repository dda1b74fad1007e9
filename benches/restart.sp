* bgr restart after a supply outage or dip
.include cells/bgr_analog.spice
.param off=5u low=0

* SUPPLIES
* vdda leaves its running level in 2 us, stays at low for off and comes back on the 10 us ramp
vdda_src vdda_in 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 3u {low} {3u+off} {low} {13u+off} {vdd})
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

* CASES
* Each record starts from the running operating point and ends 80 us after the ramp.
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdda)
tran 0.1u 98u 0 0.5u
wrdata off5.txt v(vref) v(vdda)
alterparam off=20u
reset
tran 0.1u 113u 0 0.5u
wrdata off20.txt v(vref) v(vdda)
alterparam off=100u
reset
tran 0.1u 193u 0 0.5u
wrdata off100.txt v(vref) v(vdda)
alterparam off=20u
alterparam low=0.3
reset
tran 0.1u 113u 0 0.5u
wrdata dip03.txt v(vref) v(vdda)
alterparam low=0.6
reset
tran 0.1u 113u 0 0.5u
wrdata dip06.txt v(vref) v(vdda)
.endc
.end
