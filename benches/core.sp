bgr_core alone, VREF where the amplifier's inputs balance

* SUPPLY AND CONTROLS
vsup vdda 0 {vdd}
vgate vg 0 1.5
* chop and m6off low, so rb drives ga, qe1 drives gb and M6 is on
* the pair is held off
* slope code 0: tap lines 0 to 4 low, tap5 high
xcore vdda 0 vg 0 0 0 vref vbe vptat 0 vdda 0 vdda 0 0 0 0 vdda
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 bgr_core

.control
* vg falls from off toward full current, so the first crossing is the loop's balance
dc vgate 2.8 0.3 -0.002
meas dc vg_balance find v(vg) when v(xcore.rb)=v(xcore.qe1) cross=1
meas dc vref_balance find v(vref) when v(xcore.rb)=v(xcore.qe1) cross=1
if vref_balance > 1.0
  if vref_balance < 1.4
    echo "vref_v = $&vref_balance"
    echo "vg_v = $&vg_balance"
  end
end
.endc
.end
