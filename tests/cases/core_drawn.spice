* bgr_core as the extraction of a drawn core gives it: flat, renumbered, with parasitic capacitors
.subckt bgr_core vdda vss vg tail dp dn vref vbe vptat m6off m6offb chop chopb
X0 dn gb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
X1 x3_n2 s3 sky130_fd_pr__res_generic_po w=1 l=2222.33
X2 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 dp ga tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
X4 r2n3 vptat vss sky130_fd_pr__res_high_po w=2 l=36.7
X5 vref vg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
X6 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
X8 vdda x1_n1 sky130_fd_pr__res_generic_po w=1 l=2222.33
X9 gb chopb qe1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X10 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
X11 vss vss qe1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X12 x2_n1 x2_n2 sky130_fd_pr__res_generic_po w=1 l=2222.33
X13 dn gb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
X14 vptat r3n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
X15 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X16 m6s m6offb s3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X17 qe1 vg s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
X18 vss vss vss sky130_fd_pr__res_high_po w=2 l=36.7
X19 x1_n2 s1 sky130_fd_pr__res_generic_po w=1 l=2222.33
X20 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X21 vref r2n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
X22 ga chop qe1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X23 vdda x3_n1 sky130_fd_pr__res_generic_po w=1 l=2222.33
X24 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
X25 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
X26 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X27 vptat s3 m6n vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
X46 m6n s3 m6s vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
X28 x1_n1 x1_n2 sky130_fd_pr__res_generic_po w=1 l=2222.33
X29 rb r1n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
X30 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X31 ga chopb rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X32 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X33 x3_n1 x3_n2 sky130_fd_pr__res_generic_po w=1 l=2222.33
X34 r3n2 vbe vss sky130_fd_pr__res_high_po w=2 l=36.7
X35 rb vg s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
X36 dp ga tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
X37 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X38 m6s m6off vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
X39 r1n2 qe2 vss sky130_fd_pr__res_high_po w=2 l=36.7
X40 vdda x2_n1 sky130_fd_pr__res_generic_po w=1 l=2222.33
X41 gb chop rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X42 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=2 l=36.7
X43 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X44 r3n1 r3n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
X45 x2_n2 s2 sky130_fd_pr__res_generic_po w=1 l=2222.33
C0 vg vss 12.3f
C1 x1_n1 vss 0.81f
C2 r2n1 vss 0.64f
C3 ga gb 0.21f
C4 s3 vdda 1.12f
C5 qe2 vss 3.05f
C6 x3_n2 x2_n2 0.05f
C7 r1n1 vss 0.7f
.ends bgr_core
