* bgr chopper against a known amplifier unbalance
.param chopon=0 unbalance=0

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
* bgr_analog wired out in the deck, so the unbalance can reach the folding node dp
xbias vdda 0 vbp vbpc vbn vbnc bgr_bias
xcore vdda 0 vg tail dp dn vref vbe vptat m6off_h m6off_hb chop_h chop_hb bgr_core
xea vdda 0 vbp vbpc vbn vbnc tail dp dn vg chop_h chop_hb bgr_ea

* UNBALANCE
* a narrow sink on the vbn line adds about 20 nA to one folding node, an input
* offset of a few mV; its switch is the bench's own
xun dp vbn un 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
run un 0 {1+(1-unbalance)*1e15}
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

* LOADS
cref vref 0 5p
cpin test 0 20p
rpin test 0 10meg

.control
set wr_singlescale
set wr_vecnames
foreach case 0 1
  alterparam unbalance=$case
  foreach phase 0 1
    alterparam chopon=$phase
    reset
    op
    echo $&v(vref) > vref_u{$case}_c{$phase}.txt
  end
end
.endc
.end
