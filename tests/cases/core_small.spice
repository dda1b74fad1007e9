* small bgr_core with the real one's connections, for the device finder
.subckt bgr_core vdda vss vg tail dp dn vref vbe vptat m6off m6offb chop chopb trim0 trim1 trim2 trim3 trim4b
xr4a_1 vdda r4a1 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_2 r4a1 r4a2 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_3 r4a2 r4a3 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_4 r4a3 r4a4 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_5 r4a4 r4a5 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_6 r4a5 r4a6 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_7 r4a6 r4a7 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_8 r4a7 r4a8 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_9 r4a8 r4a9 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_10 r4a9 r4a10 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_11 r4a10 r4a11 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_12 r4a11 r4a12 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_13 r4a12 r4a13 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_14 r4a13 r4a14 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_15 r4a14 r4a15 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_16 r4a15 r4a16 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_17 r4a16 r4a17 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_18 r4a17 r4a18 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_19 r4a18 r4a19 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_20 r4a19 r4a20 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_21 r4a20 r4a21 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_22 r4a21 r4a22 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_23 r4a22 r4a23 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_24 r4a23 r4a24 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_25 r4a24 r4a25 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_26 r4a25 r4a26 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_27 r4a26 r4a27 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_28 r4a27 r4a28 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_29 r4a28 r4a29 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_30 r4a29 r4a30 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_31 r4a30 r4a31 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4a_32 r4a31 s1 sky130_fd_pr__res_generic_po w=1 l=107.53
xtsa16 r4a16 trim4b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsa8 r4a24 trim3 r4a16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsa4 r4a28 trim2 r4a24 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsa2 r4a30 trim1 r4a28 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsa1 r4a31 trim0 r4a30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr4b_1 vdda r4b1 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_2 r4b1 r4b2 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_3 r4b2 r4b3 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_4 r4b3 r4b4 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_5 r4b4 r4b5 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_6 r4b5 r4b6 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_7 r4b6 r4b7 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_8 r4b7 r4b8 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_9 r4b8 r4b9 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_10 r4b9 r4b10 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_11 r4b10 r4b11 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_12 r4b11 r4b12 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_13 r4b12 r4b13 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_14 r4b13 r4b14 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_15 r4b14 r4b15 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_16 r4b15 r4b16 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_17 r4b16 r4b17 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_18 r4b17 r4b18 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_19 r4b18 r4b19 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_20 r4b19 r4b20 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_21 r4b20 r4b21 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_22 r4b21 r4b22 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_23 r4b22 r4b23 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_24 r4b23 r4b24 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_25 r4b24 r4b25 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_26 r4b25 r4b26 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_27 r4b26 r4b27 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_28 r4b27 r4b28 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_29 r4b28 r4b29 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_30 r4b29 r4b30 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_31 r4b30 r4b31 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4b_32 r4b31 s2 sky130_fd_pr__res_generic_po w=1 l=107.53
xtsb16 r4b16 trim4b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsb8 r4b24 trim3 r4b16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsb4 r4b28 trim2 r4b24 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsb2 r4b30 trim1 r4b28 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsb1 r4b31 trim0 r4b30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr4c_1 vdda r4c1 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_2 r4c1 r4c2 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_3 r4c2 r4c3 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_4 r4c3 r4c4 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_5 r4c4 r4c5 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_6 r4c5 r4c6 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_7 r4c6 r4c7 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_8 r4c7 r4c8 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_9 r4c8 r4c9 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_10 r4c9 r4c10 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_11 r4c10 r4c11 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_12 r4c11 r4c12 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_13 r4c12 r4c13 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_14 r4c13 r4c14 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_15 r4c14 r4c15 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_16 r4c15 r4c16 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_17 r4c16 r4c17 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_18 r4c17 r4c18 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_19 r4c18 r4c19 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_20 r4c19 r4c20 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_21 r4c20 r4c21 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_22 r4c21 r4c22 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_23 r4c22 r4c23 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_24 r4c23 r4c24 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_25 r4c24 r4c25 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_26 r4c25 r4c26 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_27 r4c26 r4c27 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_28 r4c27 r4c28 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_29 r4c28 r4c29 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_30 r4c29 r4c30 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_31 r4c30 r4c31 sky130_fd_pr__res_generic_po w=1 l=107.53
xr4c_32 r4c31 s3 sky130_fd_pr__res_generic_po w=1 l=107.53
xtsc16 r4c16 trim4b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsc8 r4c24 trim3 r4c16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsc4 r4c28 trim2 r4c24 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsc2 r4c30 trim1 r4c28 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsc1 r4c31 trim0 r4c30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1 qe1 vg s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
xm2 rb vg s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
xm3 vref vg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
xq1 vss vss qe1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1_1 rb r1n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr1_2 r1n1 qe2 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_1 vref r2n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_3 r2n2 vptat vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_1 vptat r3n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_2 r3n1 vbe vss sky130_fd_pr__res_high_po w=2 l=36.7
xm6 vptat s3 m6s vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20
xm6sw m6s m6off vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6clamp m6s m6offb s3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 $ tie while off
xma dp ga tail tail sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20
xmb dn gb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20
xsa1 ga chopb rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xsb1 gb chopb qe1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xsa2 ga chop qe1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xsb2 gb chop rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
cw_vg vg vss 10f
cw_r2n1 r2n1 vss 2f
.ends bgr_core
