* the small bgr_core without M6
.subckt bgr_core vdda vss vg tail dp dn vref vbe vptat m6off m6offb chop chopb
xr4a vdda s1 sky130_fd_pr__res_generic_po w=1 l=100
xr4b vdda s2 sky130_fd_pr__res_generic_po w=1 l=100
xr4c vdda s3 sky130_fd_pr__res_generic_po w=1 l=100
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
