* bgr_core as the extraction of a drawn core gives it: flat, renumbered, with parasitic capacitors
.subckt bgr_core vdda vss vg tail dp dn vref vbe vptat m6off m6offb chop chopb trim0 trim1 trim2 trim3 trim4b
X110 x2_n27 x2_n26 sky130_fd_pr__res_generic_po w=1 l=107.53
X13 dn gb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
X42 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=2 l=36.7
X17 qe1 vg s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
X93 x2_n9 x2_n10 sky130_fd_pr__res_generic_po w=1 l=107.53
X133 x3_n12 x3_n13 sky130_fd_pr__res_generic_po w=1 l=107.53
X112 x2_n28 x2_n29 sky130_fd_pr__res_generic_po w=1 l=107.53
X53 x1_n6 x1_n7 sky130_fd_pr__res_generic_po w=1 l=107.53
X56 x1_n9 x1_n10 sky130_fd_pr__res_generic_po w=1 l=107.53
X67 x1_n21 x1_n20 sky130_fd_pr__res_generic_po w=1 l=107.53
X150 x3_n30 x3_n29 sky130_fd_pr__res_generic_po w=1 l=107.53
X114 x2_n30 x2_n31 sky130_fd_pr__res_generic_po w=1 l=107.53
X29 rb r1n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
X99 x2_n15 x2_n16 sky130_fd_pr__res_generic_po w=1 l=107.53
X143 x3_n22 x3_n23 sky130_fd_pr__res_generic_po w=1 l=107.53
X157 x3_n28 trim1 x3_n30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X68 x1_n21 x1_n22 sky130_fd_pr__res_generic_po w=1 l=107.53
X41 gb chop rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X101 x2_n18 x2_n17 sky130_fd_pr__res_generic_po w=1 l=107.53
X158 x3_n31 trim0 x3_n30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X73 x1_n27 x1_n26 sky130_fd_pr__res_generic_po w=1 l=107.53
X132 x3_n12 x3_n11 sky130_fd_pr__res_generic_po w=1 l=107.53
X36 dp ga tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
X79 vdda trim4b x1_n16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X76 x1_n30 x1_n29 sky130_fd_pr__res_generic_po w=1 l=107.53
X5 vref vg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
X37 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X94 x2_n10 x2_n11 sky130_fd_pr__res_generic_po w=1 l=107.53
X111 x2_n27 x2_n28 sky130_fd_pr__res_generic_po w=1 l=107.53
X59 x1_n12 x1_n13 sky130_fd_pr__res_generic_po w=1 l=107.53
X43 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X25 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
X24 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
X50 x1_n3 x1_n4 sky130_fd_pr__res_generic_po w=1 l=107.53
X135 x3_n15 x3_n14 sky130_fd_pr__res_generic_po w=1 l=107.53
X96 x2_n12 x2_n13 sky130_fd_pr__res_generic_po w=1 l=107.53
X11 vss vss qe1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X71 x1_n24 x1_n25 sky130_fd_pr__res_generic_po w=1 l=107.53
X142 x3_n21 x3_n22 sky130_fd_pr__res_generic_po w=1 l=107.53
X105 x2_n21 x2_n22 sky130_fd_pr__res_generic_po w=1 l=107.53
X152 x3_n31 s3 sky130_fd_pr__res_generic_po w=1 l=107.53
X156 x3_n28 trim2 x3_n24 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X124 x3_n3 x3_n4 sky130_fd_pr__res_generic_po w=1 l=107.53
X117 x2_n24 trim3 x2_n16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X149 x3_n28 x3_n29 sky130_fd_pr__res_generic_po w=1 l=107.53
X87 x2_n3 x2_n4 sky130_fd_pr__res_generic_po w=1 l=107.53
X122 x3_n1 x3_n2 sky130_fd_pr__res_generic_po w=1 l=107.53
X7 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
X63 x1_n16 x1_n17 sky130_fd_pr__res_generic_po w=1 l=107.53
X130 x3_n9 x3_n10 sky130_fd_pr__res_generic_po w=1 l=107.53
X103 x2_n19 x2_n20 sky130_fd_pr__res_generic_po w=1 l=107.53
X77 x1_n30 x1_n31 sky130_fd_pr__res_generic_po w=1 l=107.53
X82 x1_n28 trim1 x1_n30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X98 x2_n15 x2_n14 sky130_fd_pr__res_generic_po w=1 l=107.53
X35 rb vg s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
X61 x1_n15 x1_n14 sky130_fd_pr__res_generic_po w=1 l=107.53
X18 vss vss vss sky130_fd_pr__res_high_po w=2 l=36.7
X75 x1_n28 x1_n29 sky130_fd_pr__res_generic_po w=1 l=107.53
X83 x1_n31 trim0 x1_n30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X15 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X90 x2_n6 x2_n7 sky130_fd_pr__res_generic_po w=1 l=107.53
X14 vptat r3n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
X140 x3_n19 x3_n20 sky130_fd_pr__res_generic_po w=1 l=107.53
X6 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X66 x1_n19 x1_n20 sky130_fd_pr__res_generic_po w=1 l=107.53
X2 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X57 x1_n10 x1_n11 sky130_fd_pr__res_generic_po w=1 l=107.53
X107 x2_n24 x2_n23 sky130_fd_pr__res_generic_po w=1 l=107.53
X146 x3_n25 x3_n26 sky130_fd_pr__res_generic_po w=1 l=107.53
X81 x1_n28 trim2 x1_n24 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X60 x1_n13 x1_n14 sky130_fd_pr__res_generic_po w=1 l=107.53
X91 x2_n7 x2_n8 sky130_fd_pr__res_generic_po w=1 l=107.53
X125 x3_n4 x3_n5 sky130_fd_pr__res_generic_po w=1 l=107.53
X38 m6s m6off vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
X155 x3_n16 trim3 x3_n24 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
X27 vptat s3 m6n vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
X69 x1_n22 x1_n23 sky130_fd_pr__res_generic_po w=1 l=107.53
X115 x2_n31 s2 sky130_fd_pr__res_generic_po w=1 l=107.53
X141 x3_n21 x3_n20 sky130_fd_pr__res_generic_po w=1 l=107.53
X119 x2_n28 trim1 x2_n30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X70 x1_n24 x1_n23 sky130_fd_pr__res_generic_po w=1 l=107.53
X92 x2_n9 x2_n8 sky130_fd_pr__res_generic_po w=1 l=107.53
X54 x1_n7 x1_n8 sky130_fd_pr__res_generic_po w=1 l=107.53
X48 x1_n1 x1_n2 sky130_fd_pr__res_generic_po w=1 l=107.53
X102 x2_n18 x2_n19 sky130_fd_pr__res_generic_po w=1 l=107.53
X52 x1_n6 x1_n5 sky130_fd_pr__res_generic_po w=1 l=107.53
X116 vdda trim4b x2_n16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X85 x2_n1 x2_n2 sky130_fd_pr__res_generic_po w=1 l=107.53
X127 x3_n6 x3_n7 sky130_fd_pr__res_generic_po w=1 l=107.53
X84 vdda x2_n1 sky130_fd_pr__res_generic_po w=1 l=107.53
X86 x2_n3 x2_n2 sky130_fd_pr__res_generic_po w=1 l=107.53
X109 x2_n25 x2_n26 sky130_fd_pr__res_generic_po w=1 l=107.53
X51 x1_n4 x1_n5 sky130_fd_pr__res_generic_po w=1 l=107.53
X10 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
X39 r1n2 qe2 vss sky130_fd_pr__res_high_po w=2 l=36.7
X136 x3_n15 x3_n16 sky130_fd_pr__res_generic_po w=1 l=107.53
X121 vdda x3_n1 sky130_fd_pr__res_generic_po w=1 l=107.53
X62 x1_n15 x1_n16 sky130_fd_pr__res_generic_po w=1 l=107.53
X139 x3_n18 x3_n19 sky130_fd_pr__res_generic_po w=1 l=107.53
X3 dp ga tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
X47 vdda x1_n1 sky130_fd_pr__res_generic_po w=1 l=107.53
X58 x1_n12 x1_n11 sky130_fd_pr__res_generic_po w=1 l=107.53
X118 x2_n28 trim2 x2_n24 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X97 x2_n13 x2_n14 sky130_fd_pr__res_generic_po w=1 l=107.53
X46 m6n s3 m6s vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
X126 x3_n6 x3_n5 sky130_fd_pr__res_generic_po w=1 l=107.53
X89 x2_n6 x2_n5 sky130_fd_pr__res_generic_po w=1 l=107.53
X95 x2_n12 x2_n11 sky130_fd_pr__res_generic_po w=1 l=107.53
X78 x1_n31 s1 sky130_fd_pr__res_generic_po w=1 l=107.53
X30 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X137 x3_n16 x3_n17 sky130_fd_pr__res_generic_po w=1 l=107.53
X44 r3n1 r3n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
X123 x3_n3 x3_n2 sky130_fd_pr__res_generic_po w=1 l=107.53
X154 x3_n24 trim3 x3_n16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
X26 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X32 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X138 x3_n18 x3_n17 sky130_fd_pr__res_generic_po w=1 l=107.53
X145 x3_n24 x3_n25 sky130_fd_pr__res_generic_po w=1 l=107.53
X148 x3_n27 x3_n28 sky130_fd_pr__res_generic_po w=1 l=107.53
X120 x2_n31 trim0 x2_n30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X0 dn gb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
X131 x3_n10 x3_n11 sky130_fd_pr__res_generic_po w=1 l=107.53
X20 vss vss qe2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X65 x1_n18 x1_n19 sky130_fd_pr__res_generic_po w=1 l=107.53
X134 x3_n13 x3_n14 sky130_fd_pr__res_generic_po w=1 l=107.53
X88 x2_n4 x2_n5 sky130_fd_pr__res_generic_po w=1 l=107.53
X21 vref r2n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
X22 ga chop qe1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X151 x3_n30 x3_n31 sky130_fd_pr__res_generic_po w=1 l=107.53
X108 x2_n24 x2_n25 sky130_fd_pr__res_generic_po w=1 l=107.53
X55 x1_n9 x1_n8 sky130_fd_pr__res_generic_po w=1 l=107.53
X80 x1_n24 trim3 x1_n16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X113 x2_n30 x2_n29 sky130_fd_pr__res_generic_po w=1 l=107.53
X64 x1_n18 x1_n17 sky130_fd_pr__res_generic_po w=1 l=107.53
X4 r2n3 vptat vss sky130_fd_pr__res_high_po w=2 l=36.7
X147 x3_n27 x3_n26 sky130_fd_pr__res_generic_po w=1 l=107.53
X31 ga chopb rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X106 x2_n22 x2_n23 sky130_fd_pr__res_generic_po w=1 l=107.53
X153 vdda trim4b x3_n16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
X129 x3_n9 x3_n8 sky130_fd_pr__res_generic_po w=1 l=107.53
X104 x2_n21 x2_n20 sky130_fd_pr__res_generic_po w=1 l=107.53
X34 r3n2 vbe vss sky130_fd_pr__res_high_po w=2 l=36.7
X49 x1_n3 x1_n2 sky130_fd_pr__res_generic_po w=1 l=107.53
X16 m6s m6offb s3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X72 x1_n25 x1_n26 sky130_fd_pr__res_generic_po w=1 l=107.53
X128 x3_n7 x3_n8 sky130_fd_pr__res_generic_po w=1 l=107.53
X9 gb chopb qe1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X144 x3_n24 x3_n23 sky130_fd_pr__res_generic_po w=1 l=107.53
X100 x2_n16 x2_n17 sky130_fd_pr__res_generic_po w=1 l=107.53
X74 x1_n27 x1_n28 sky130_fd_pr__res_generic_po w=1 l=107.53
C0 vg vss 12.3f
C1 x1_n1 vss 0.81f
C2 r2n1 vss 0.64f
C3 ga gb 0.21f
C4 s3 vdda 1.12f
C5 qe2 vss 3.05f
C6 x3_n2 x2_n2 0.05f
C7 r1n1 vss 0.7f
.ends bgr_core
