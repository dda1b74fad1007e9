* bgr in normal mode with its loads

* SUPPLIES
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 1
vccd_src vccd_in 0 {vccd}
rccd vccd_in vccd 1

* CONTROLS
.param m6on=0 chopon=0 tmon=0
vtm tm_in 0 {tmon*vccd}
rtm tm_in tm 1k
vsr sr_in 0 {tmon*vccd}
rsr sr_in sel_vref 1k
vsb sb_in 0 0
rsb sb_in sel_vbe 1k
vsp sp_in 0 0
rsp sp_in sel_vptat 1k
vm6 m6_in 0 {m6on*vccd}
rm6 m6_in m6off 1k
vch ch_in 0 {chopon*vccd}
rch ch_in chop 1k

* TRIM
* trimcode is the knee code, -16 to 15, written to the shifters' inputs in two's complement
.param trimcode=0
.param trimword={trimcode < 0 ? trimcode + 32 : trimcode}
vt0 t0_in 0 {(floor(trimword/1) - 2*floor(trimword/2))*vccd}
vt1 t1_in 0 {(floor(trimword/2) - 2*floor(trimword/4))*vccd}
vt2 t2_in 0 {(floor(trimword/4) - 2*floor(trimword/8))*vccd}
vt3 t3_in 0 {(floor(trimword/8) - 2*floor(trimword/16))*vccd}
vt4 t4_in 0 {(floor(trimword/16) - 2*floor(trimword/32))*vccd}
rt0 t0_in trim0 1k
rt1 t1_in trim1 1k
rt2 t2_in trim2 1k
rt3 t3_in trim3 1k
rt4 t4_in trim4 1k

* SLOPE
* slopecode is the PTAT-gain code, -32 to 31, in two's complement like the knee code
.param slopecode=0
.param slopeword={slopecode < 0 ? slopecode + 64 : slopecode}
vs0 s0_in 0 {(floor(slopeword/1) - 2*floor(slopeword/2))*vccd}
vs1 s1_in 0 {(floor(slopeword/2) - 2*floor(slopeword/4))*vccd}
vs2 s2_in 0 {(floor(slopeword/4) - 2*floor(slopeword/8))*vccd}
vs3 s3_in 0 {(floor(slopeword/8) - 2*floor(slopeword/16))*vccd}
vs4 s4_in 0 {(floor(slopeword/16) - 2*floor(slopeword/32))*vccd}
vs5 s5_in 0 {(floor(slopeword/32) - 2*floor(slopeword/64))*vccd}
rs0 s0_in slope0 1k
rs1 s1_in slope1 1k
rs2 s2_in slope2 1k
rs3 s3_in slope3 1k
rs4 s4_in slope4 1k
rs5 s5_in slope5 1k

xdut vdda vccd 0 vref test tm sel_vref sel_vbe sel_vptat m6off chop trim0 trim1 trim2 trim3 trim4
+ slope0 slope1 slope2 slope3 slope4 slope5 bgr_analog

* LOADS
cref vref 0 5p
cpin test 0 20p
rpin test 0 10meg
