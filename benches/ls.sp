bgr_ls level shifter: switching, delay, idle current and vccd-absent level
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* vdda ramps in 10 us with vccd absent, vccd follows at 30 us; later vccd drops
* with the input high, and vdda ramps again over 1 ms with vccd absent
Vda da 0 pwl(0 0 10u {vdd} 220u {vdd} 230u 0 240u 0 1240u {vdd} 1270u {vdd})
Rda da vdda 1
Vcc cc 0 pwl(0 0 30u 0 40u {vccd} 160u {vccd} 170u 0 190u 0 200u {vccd} 220u {vccd} 230u 0)
Rcc cc vccd 1

* The driver has its own copy of vccd, so the shifter's current is measured alone.
Vlg lg 0 pwl(0 0 30u 0 40u {vccd} 160u {vccd} 170u 0 190u 0 200u {vccd} 220u {vccd} 230u 0)
Rlg lg vlogic 1

* INPUT
* high 60-100 us, high again from 140 us through the vccd drop
Vct ct 0 pwl(0 0 60u 0 60.001u {vccd} 100u {vccd} 100.001u 0 140u 0 140.001u {vccd})
Rct ct ctr 1k
Xdrv ctr 0 0 vlogic vlogic in sky130_fd_sc_hd__buf_2

* SHIFTER AND LOAD
* 20 fF stands for the transmission-gate gates and their wiring
Xls vdda vccd 0 in out outb bgr_ls
Cout out 0 20f
Coutb outb 0 20f

.control
save v(vdda) v(vccd) v(in) v(out) v(outb) i(Vda) i(Vcc)
tran 0.1n 1270u 0 100n

* LEVELS
meas tran va avg v(vdda) from=80u to=99u
meas tran vc avg v(vccd) from=80u to=99u
let vahalf = va/2
let vchalf = vc/2

* DELAY
meas tran tin_up when v(in)=$&vchalf rise=1 td=50u
meas tran tin_down when v(in)=$&vchalf fall=1 td=50u
meas tran tout_up when v(out)=$&vahalf rise=1 td=50u
meas tran tout_down when v(out)=$&vahalf fall=1 td=50u
meas tran toutb_down when v(outb)=$&vahalf fall=1 td=50u
meas tran toutb_up when v(outb)=$&vahalf rise=1 td=50u
let out_rise_ns = (tout_up - tin_up)*1e9
let out_fall_ns = (tout_down - tin_down)*1e9
let outb_fall_ns = (toutb_down - tin_up)*1e9
let outb_rise_ns = (toutb_up - tin_down)*1e9

* STATIC LEVELS
meas tran out_high_v avg v(out) from=90u to=99u
meas tran outb_low_v avg v(outb) from=90u to=99u
meas tran out_low_v avg v(out) from=130u to=139u
meas tran outb_high_v avg v(outb) from=130u to=139u

* IDLE CURRENT
let ishifter = -i(Vda) - i(Vcc)
meas tran ihigh avg ishifter from=80u to=99u
meas tran ilow avg ishifter from=120u to=139u
meas tran iabsent avg ishifter from=20u to=29u
let idle_high_na = ihigh*1e9
let idle_low_na = ilow*1e9
let idle_absent_na = iabsent*1e9

* VCCD ABSENT
* out must stay low through both vdda ramps and fall when vccd drops under a high input
meas tran absent_fast_out_max_v max v(out) from=0 to=29u
meas tran absent_fast_outb_v avg v(outb) from=20u to=29u
meas tran absent_slow_out_max_v max v(out) from=240u to=1270u
meas tran absent_slow_outb_v avg v(outb) from=1250u to=1270u
meas tran drop_out_v avg v(out) from=180u to=189u
meas tran drop_outb_v avg v(outb) from=180u to=189u
meas tran back_out_v avg v(out) from=210u to=219u

echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "idle_high_na = $&idle_high_na"
echo "idle_low_na = $&idle_low_na"
echo "idle_absent_na = $&idle_absent_na"
.endc
.end
