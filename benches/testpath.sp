* bgr test pin against each tapped node, operating points in test mode
.include cells/bgr_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param on_vref=1 on_vbe=0 on_vptat=0

* SUPPLIES
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 1
vccd_src vccd_in 0 {vccd}
rccd vccd_in vccd 1

* CONTROLS
* through kit buffers on vccd, as the register drives the shifters
vtm tm_in 0 {vccd}
rtm tm_in tm_a 1k
xdtm tm_a 0 0 vccd vccd tm sky130_fd_sc_hd__buf_2
vsr sr_in 0 {on_vref*vccd}
rsr sr_in sr_a 1k
xdsr sr_a 0 0 vccd vccd sel_vref sky130_fd_sc_hd__buf_2
vsb sb_in 0 {on_vbe*vccd}
rsb sb_in sb_a 1k
xdsb sb_a 0 0 vccd vccd sel_vbe sky130_fd_sc_hd__buf_2
vsp sp_in 0 {on_vptat*vccd}
rsp sp_in sp_a 1k
xdsp sp_a 0 0 vccd vccd sel_vptat sky130_fd_sc_hd__buf_2
vlow low_in 0 0
rm6 low_in m6_a 1k
xdm6 m6_a 0 0 vccd vccd m6off sky130_fd_sc_hd__buf_2
rch low_in ch_a 1k
xdch ch_a 0 0 vccd vccd chop sky130_fd_sc_hd__buf_2

xdut vdda vccd 0 vref test tm sel_vref sel_vbe sel_vptat m6off chop 0 0 0 0 0 0 0 0 0 0 0 bgr_analog

* LOADS
cref vref 0 5p
cpin test 0 20p
rpin test 0 10meg

.control
set wr_singlescale
set wr_vecnames
save v(test) v(vref) v(xdut.vbe) v(xdut.vptat)
alterparam on_vref=1
alterparam on_vbe=0
alterparam on_vptat=0
foreach deg -40 27 105
  reset
  option temp=$deg
  op
  wrdata tp_vref_{$deg}.txt v(test) v(vref) v(xdut.vbe) v(xdut.vptat)
end

alterparam on_vref=0
alterparam on_vbe=1
alterparam on_vptat=0
foreach deg -40 27 105
  reset
  option temp=$deg
  op
  wrdata tp_vbe_{$deg}.txt v(test) v(vref) v(xdut.vbe) v(xdut.vptat)
end

alterparam on_vref=0
alterparam on_vbe=0
alterparam on_vptat=1
foreach deg -40 27 105
  reset
  option temp=$deg
  op
  wrdata tp_vptat_{$deg}.txt v(test) v(vref) v(xdut.vbe) v(xdut.vptat)
end
.endc
.end
