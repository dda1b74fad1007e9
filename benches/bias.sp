bgr_bias unit currents and start-up

* STEADY SUPPLY
vsup sup 0 {vdd}
rsup sup vdda 1
xbias vdda 0 vbp vbpc vbn vbnc bgr_bias
xpu pu vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpuc pd vbpc pu pu sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpm pd 0 {vdd/2}
xnu nu vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnuc nd vbnc nu 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
vnm nd 0 {vdd/2}

* 10 US RAMP
vfast fsup 0 pwl(0 0 10u {vdd})
rfast fsup fvdda 1
xfast fvdda 0 fvbp fvbpc fvbn fvbnc bgr_bias
xfpu fpu fvbp fvdda fvdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfpuc fpd fvbpc fpu fpu sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vfpm fpd 0 {vdd/2}

* 1 MS RAMP
vslow ssup 0 pwl(0 0 1m {vdd})
rslow ssup svdda 1
xslow svdda 0 svbp svbpc svbn svbnc bgr_bias
xspu spu svbp svdda svdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspuc spd svbpc spu spu sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vspm spd 0 {vdd/2}

* Trapezoidal integration lets the copies' current drift by up to 10 % over
* a millisecond of large steps; gear does not.
.option method=gear

.control
op
let unit_p = i(vpm)*1e6
let unit_n = -i(vnm)*1e6
let bias_idd = (-i(vsup) - i(vpm))*1e6
let vds_p = v(vdda) - v(pu)
let vds_n = v(nu)
echo "unit_p_ua = $&unit_p"
echo "unit_n_ua = $&unit_n"
echo "idd_ua = $&bias_idd"
echo "vds_unit_p_v = $&vds_p"
echo "vds_unit_n_v = $&vds_n"

dc temp -40 105 145
let p_temp = i(vpm)*1e6
let n_temp = -i(vnm)*1e6
let p_cold = p_temp[0]
let p_hot = p_temp[1]
let n_cold = n_temp[0]
let n_hot = n_temp[1]
echo "unit_p_cold_ua = $&p_cold"
echo "unit_p_hot_ua = $&p_hot"
echo "unit_n_cold_ua = $&n_cold"
echo "unit_n_hot_ua = $&n_hot"

tran 1u 1.1m
meas tran start_10us find i(vfpm) at=50u
meas tran start_1ms find i(vspm) at=1.1m
let fast_ua = start_10us*1e6
let slow_ua = start_1ms*1e6
echo "start_10us_ua = $&fast_ua"
echo "start_1ms_ua = $&slow_ua"

option temp=-40
tran 1u 1.1m
meas tran start_10us_cold find i(vfpm) at=50u
meas tran start_1ms_cold find i(vspm) at=1.1m
let fast_ua = start_10us_cold*1e6
let slow_ua = start_1ms_cold*1e6
echo "start_10us_cold_ua = $&fast_ua"
echo "start_1ms_cold_ua = $&slow_ua"

option temp=105
tran 1u 1.1m
meas tran start_10us_hot find i(vfpm) at=50u
meas tran start_1ms_hot find i(vspm) at=1.1m
let fast_ua = start_10us_hot*1e6
let slow_ua = start_1ms_hot*1e6
echo "start_10us_hot_ua = $&fast_ua"
echo "start_1ms_hot_ua = $&slow_ua"
.endc
.end
