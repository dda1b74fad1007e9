* bgr_core
.subckt bgr_core vdda vss vg tail dp dn vref vbe vptat m6off m6offb chop chopb

* SOURCE DEGENERATION R4
* res_generic_po, one unit each; 320k sets I R4 near 0.96 V at 27 C (knee of M6)
* W = 1 keeps the 12 % um mismatch to 0.15 % a copy
xr4a vdda s1 sky130_fd_pr__res_generic_po w=1 l=6667
xr4b vdda s2 sky130_fd_pr__res_generic_po w=1 l=6667
xr4c vdda s3 sky130_fd_pr__res_generic_po w=1 l=6667

* CURRENT SOURCES
* own n-wells on the source nodes, so no body effect from the R4 drop
* 120/2 keeps VSG low, so vg sits 0.74 V above vss at 3.0 V, 105 C and high
* resistors, where the amplifier's output cascode still has its gain; L = 2
* because L = 3 and 4 raise the low-VDS output conductance of M3 in the kit's
* model and cost supply rejection. R4 divides their threshold mismatch.
xm1 qe1 vg s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm2 rb vg s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm3 vref vg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58

* BIPOLARS
* 8:1 emitter ratio, eight separate units for the common centroid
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

* PTAT RESISTORS
* res_high_po unit 2 x 36.7 (about 6.1k); R1 is three units, R2 and R3 fourteen each
* 28/3 sets the first-order peak near 0 C, where M6 takes over
xr1_1 rb r1n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr1_2 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr1_3 r1n2 qe2 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_1 vref r2n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_4 r2n3 r2n4 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_5 r2n4 r2n5 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_6 r2n5 r2n6 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_7 r2n6 r2n7 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_8 r2n7 r2n8 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_9 r2n8 r2n9 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_10 r2n9 r2n10 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_11 r2n10 r2n11 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_12 r2n11 r2n12 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_13 r2n12 r2n13 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_14 r2n13 vptat vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_1 vptat r3n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_2 r3n1 r3n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_3 r3n2 r3n3 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_4 r3n3 r3n4 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_5 r3n4 r3n5 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_6 r3n5 r3n6 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_7 r3n6 r3n7 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_8 r3n7 r3n8 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_9 r3n8 r3n9 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_10 r3n9 r3n10 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_11 r3n10 r3n11 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_12 r3n11 r3n12 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_13 r3n12 r3n13 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr3_14 r3n13 vbe vss sky130_fd_pr__res_high_po w=2 l=36.7

* CURVATURE CORRECTION
* M6 gate on the PTAT-squared node s3; two 1/20 in series for a soft knee.
* M6 carries the whole supply step across its channel, so the stack halves
* its output conductance and impact ionisation, about 0.2 mV/V of VREF when hot.
xm6a vptat s3 m6n vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6b m6n s3 m6s vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* m6off opens the source; a gate switch would leave M6 floating on
xm6sw m6s m6off vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ties M6 source to its gate while off, so M6 leaks nothing into vptat
xm6clamp m6s m6offb s3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* 1200 um2 a device for 0.35 mV sigma; own n-well on the tail
xma dp ga tail tail sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmb dn gb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58

* INPUT CHOPPER
* NMOS alone, because the inputs never rise above 0.9 V
* chop low: rb (non-inverting) to the mirror-side device ma
xsa1 ga chopb rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 gb chopb qe1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 ga chop qe1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 gb chop rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_vg vg vss 10f
cw_vref vref vss 10f
cw_vbe vbe vss 10f
cw_vptat vptat vss 10f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_s3 s3 vss 2f
cw_qe1 qe1 vss 2f
cw_qe2 qe2 vss 2f
cw_rb rb vss 2f
cw_m6s m6s vss 2f
cw_m6n m6n vss 2f
cw_ga ga vss 2f
cw_gb gb vss 2f
cw_tail tail vss 2f
cw_dp dp vss 2f
cw_dn dn vss 2f
cw_r1n1 r1n1 vss 2f
cw_r1n2 r1n2 vss 2f
cw_r2n1 r2n1 vss 2f
cw_r2n2 r2n2 vss 2f
cw_r2n3 r2n3 vss 2f
cw_r2n4 r2n4 vss 2f
cw_r2n5 r2n5 vss 2f
cw_r2n6 r2n6 vss 2f
cw_r2n7 r2n7 vss 2f
cw_r2n8 r2n8 vss 2f
cw_r2n9 r2n9 vss 2f
cw_r2n10 r2n10 vss 2f
cw_r2n11 r2n11 vss 2f
cw_r2n12 r2n12 vss 2f
cw_r2n13 r2n13 vss 2f
cw_r3n1 r3n1 vss 2f
cw_r3n2 r3n2 vss 2f
cw_r3n3 r3n3 vss 2f
cw_r3n4 r3n4 vss 2f
cw_r3n5 r3n5 vss 2f
cw_r3n6 r3n6 vss 2f
cw_r3n7 r3n7 vss 2f
cw_r3n8 r3n8 vss 2f
cw_r3n9 r3n9 vss 2f
cw_r3n10 r3n10 vss 2f
cw_r3n11 r3n11 vss 2f
cw_r3n12 r3n12 vss 2f
cw_r3n13 r3n13 vss 2f
.ends bgr_core
