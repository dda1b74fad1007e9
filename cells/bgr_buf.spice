* bgr_buf
.subckt bgr_buf vdda vss in out en enb vbp vbpc vbn vbnc

* ENABLE
* Off, each local gate line is cut from the shared bias line and tied to its
* rail, so no unit conducts and the output is left to junction leakage.
xsn_pg vbp en pg vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_pg vbp enb pg vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_pg pg en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_pgc vbpc en pgc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_pgc vbpc enb pgc vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_pgc pgc en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_ng vbn en ng vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_ng vbn enb ng vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_ng ng enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_ngc vbnc en ngc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_ngc vbnc enb ngc vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_ngc ngc enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_mg mg en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* 20 bias units for gm of 120 uS or more a side at 105 C, so the 128 nA pin
* load costs about 1 mV
xmt1 t1 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 t2 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 t3 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 t4 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt5 t5 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt6 t6 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt7 t7 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt8 t8 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt9 t9 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt10 t10 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt11 t11 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt12 t12 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt13 t13 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt14 t14 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt15 t15 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt16 t16 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt17 t17 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt18 t18 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt19 t19 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt20 t20 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc1 tail pgc t1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc2 tail pgc t2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc3 tail pgc t3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc4 tail pgc t4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc5 tail pgc t5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc6 tail pgc t6 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc7 tail pgc t7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc8 tail pgc t8 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc9 tail pgc t9 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc10 tail pgc t10 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc11 tail pgc t11 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc12 tail pgc t12 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc13 tail pgc t13 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc14 tail pgc t14 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc15 tail pgc t15 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc16 tail pgc t16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc17 tail pgc t17 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc18 tail pgc t18 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc19 tail pgc t19 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc20 tail pgc t20 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* wide and short for weak inversion; own n-well on the tail for headroom at 1.28 V
* in drives side a, out side b, so the output follows in
xmia1 fa in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmia2 fa in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmia3 fa in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmia4 fa in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmib1 fb out tail tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmib2 fb out tail tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmib3 fb out tail tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmib4 fb out tail tail sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* FOLDING SINKS
* 12 units a side, so 2 uA a side folds
xmna1 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna2 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna3 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna4 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna5 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna6 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna7 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna8 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna9 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna10 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna11 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna12 fa ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb1 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb2 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb3 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb4 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb5 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb6 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb7 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb8 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb9 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb10 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb11 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb12 fb ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS CASCODES
* one unit cascode for each folded microampere, so the bias line's 0.3 V holds
xmnca1 mg ngc fa vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnca2 mg ngc fa vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmncb1 out ngc fb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmncb2 out ngc fb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS LOADS
* low-voltage cascode mirror of bias units on mg; cascode wells on their sources
* because impact ionisation into a vdda well costs gain
xmla1 la1 mg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmla2 la2 mg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlb1 lb1 mg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlb2 lb2 mg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlca1 mg pgc la1 la1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlca2 mg pgc la2 la2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlcb1 out pgc lb1 lb1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlcb2 out pgc lb2 lb2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cw_pg pg vss 2f
cw_pgc pgc vss 2f
cw_ng ng vss 2f
cw_ngc ngc vss 2f
cw_t1 t1 vss 2f
cw_t2 t2 vss 2f
cw_t3 t3 vss 2f
cw_t4 t4 vss 2f
cw_t5 t5 vss 2f
cw_t6 t6 vss 2f
cw_t7 t7 vss 2f
cw_t8 t8 vss 2f
cw_t9 t9 vss 2f
cw_t10 t10 vss 2f
cw_t11 t11 vss 2f
cw_t12 t12 vss 2f
cw_t13 t13 vss 2f
cw_t14 t14 vss 2f
cw_t15 t15 vss 2f
cw_t16 t16 vss 2f
cw_t17 t17 vss 2f
cw_t18 t18 vss 2f
cw_t19 t19 vss 2f
cw_t20 t20 vss 2f
cw_tail tail vss 2f
cw_fa fa vss 2f
cw_fb fb vss 2f
cw_la1 la1 vss 2f
cw_la2 la2 vss 2f
cw_lb1 lb1 vss 2f
cw_lb2 lb2 vss 2f
cw_mg mg vss 2f
cw_out out vss 10f
.ends bgr_buf
