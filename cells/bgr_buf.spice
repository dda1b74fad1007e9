* bgr_buf
.subckt bgr_buf vdda vss in out en enb vbp vbpc vbn vbnc

* ENABLE
* The unit and cascode gates stay on the shared bias lines. Local gate lines
* parked at a rail and switched back in pulled vbn from 0.91 to 0.47 V, which
* tripped the bias start-up and took VREF down by 0.2 V for 15 us.
* Off, the tail and sink sources are cut and the load gates go to vdda.
xse_tail ts enb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 1 mV at 20 uA, because the drop comes off the VSG of the units
xse_sinka ssa en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 mV at 12 uA, one a side so no off path joins fa and fb
xse_sinkb ssb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 mV at 12 uA, one a side so no off path joins fa and fb
xsr_mg mg en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT SWITCH
* Inside the loop, since side b senses the pin. Off, amp is held at vss, where
* the released pin decays to, so the buffer starts from the pin's level, and
* the pin sees junction leakage only.
xso_n amp en out vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ its pole with the 20 pF pin lies far above the crossover
xso_p amp enb out vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ its pole with the 20 pF pin lies far above the crossover
xsr_amp amp enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* 20 bias units for gm of 120 uS or more a side at 105 C, so the 128 nA pin
* load costs about 1 mV
xmt1 t1 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 t2 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 t3 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 t4 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt5 t5 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt6 t6 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt7 t7 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt8 t8 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt9 t9 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt10 t10 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt11 t11 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt12 t12 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt13 t13 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt14 t14 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt15 t15 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt16 t16 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt17 t17 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt18 t18 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt19 t19 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt20 t20 vbp ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc1 tail vbpc t1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc2 tail vbpc t2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc3 tail vbpc t3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc4 tail vbpc t4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc5 tail vbpc t5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc6 tail vbpc t6 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc7 tail vbpc t7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc8 tail vbpc t8 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc9 tail vbpc t9 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc10 tail vbpc t10 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc11 tail vbpc t11 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc12 tail vbpc t12 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc13 tail vbpc t13 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc14 tail vbpc t14 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc15 tail vbpc t15 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc16 tail vbpc t16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc17 tail vbpc t17 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc18 tail vbpc t18 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc19 tail vbpc t19 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc20 tail vbpc t20 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* wide and short for weak inversion; own n-well on the tail for headroom at 1.28 V
* in drives side a, the pin side b, so the output follows in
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
xmna1 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna2 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna3 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna4 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna5 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna6 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna7 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna8 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna9 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna10 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna11 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna12 fa vbn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb1 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb2 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb3 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb4 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb5 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb6 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb7 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb8 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb9 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb10 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb11 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb12 fb vbn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS CASCODES
* one unit cascode for each folded microampere, so the bias line's 0.3 V holds
xmnca1 mg vbnc fa vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnca2 mg vbnc fa vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmncb1 amp vbnc fb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmncb2 amp vbnc fb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS LOADS
* low-voltage cascode mirror of bias units on mg; cascode wells on their sources
* because impact ionisation into a vdda well costs gain
xmla1 la1 mg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmla2 la2 mg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlb1 lb1 mg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlb2 lb2 mg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlca1 mg vbpc la1 la1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlca2 mg vbpc la2 la2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlcb1 amp vbpc lb1 lb1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlcb2 amp vbpc lb2 lb2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cw_ts ts vss 2f
cw_ssa ssa vss 2f
cw_ssb ssb vss 2f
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
cw_amp amp vss 2f
cw_out out vss 10f
.ends bgr_buf
