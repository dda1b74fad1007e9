* bgr chopper against a known amplifier unbalance
.include cells/bgr_analog.spice
.param chopon=0 unbalance=0

* SUPPLIES
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 1
vccd_src vccd_in 0 {vccd}
rccd vccd_in vccd 1

* CONTROLS
vlow low_in 0 0
rtm low_in tm 1k
rsr low_in sel_vref 1k
rsb low_in sel_vbe 1k
rsp low_in sel_vptat 1k
rm6 low_in m6off 1k
vch ch_in 0 {chopon*vccd}
rch ch_in chop 1k

* MACRO
xdut vdda vccd 0 vref test tm sel_vref sel_vbe sel_vptat m6off chop 0 0 0 0 0 0 0 0 0 0 0 bgr_analog

* UNBALANCE
* A narrow sink on the vbn line adds about 20 nA to the folding node dp, an
* input offset of a few mV. Both nodes are reached by their names inside the
* macro, and its switch is the bench's own.
xun xdut.dp xdut.vbn un 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
run un 0 {1+(1-unbalance)*1e15}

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
