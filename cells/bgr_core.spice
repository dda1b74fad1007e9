* bgr_core
.subckt bgr_core vdda vss vg tail dp dn vref vbe vptat m6off m6offb chop chopb trim0 trim1 trim2 trim3 trim4b
+ tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b tap4 tap4b tap5 tap5b

* SOURCE DEGENERATION R4
* res_generic_po, 360k a copy sets I R4 near 1.02 V at 27 C (knee of M6)
* W = 1 keeps the 12 % um mismatch to 0.15 % a copy
* straight units of 111.68, drawn unit for unit, since a bent strip reads longer
* The unit length puts the nominal die's best knee at code 0, together with
* the slope code 0 below (3.1 ppm/C at tt against 5.3 with 104.85 units).
* The kit's model holds the body under the marker only. r = 139 carries what
* Magic's resistance extraction adds to a unit: each end's two rows of two
* contacts (152 Ohm a contact), the 0.1 um of poly between the inner row and
* the marker, and the links (doc/layout.md).
* 77 units a copy: from vdda a 16-unit segment, the 8, 4, 2 and 1-unit trim
* segments, then 46 fixed units. Code 0 leaves 62 units in the path.
xr4a_1 vdda r4a1 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_2 r4a1 r4a2 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_3 r4a2 r4a3 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_4 r4a3 r4a4 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_5 r4a4 r4a5 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_6 r4a5 r4a6 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_7 r4a6 r4a7 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_8 r4a7 r4a8 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_9 r4a8 r4a9 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_10 r4a9 r4a10 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_11 r4a10 r4a11 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_12 r4a11 r4a12 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_13 r4a12 r4a13 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_14 r4a13 r4a14 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_15 r4a14 r4a15 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_16 r4a15 r4a16 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_17 r4a16 r4a17 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_18 r4a17 r4a18 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_19 r4a18 r4a19 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_20 r4a19 r4a20 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_21 r4a20 r4a21 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_22 r4a21 r4a22 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_23 r4a22 r4a23 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_24 r4a23 r4a24 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_25 r4a24 r4a25 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_26 r4a25 r4a26 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_27 r4a26 r4a27 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_28 r4a27 r4a28 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_29 r4a28 r4a29 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_30 r4a29 r4a30 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_31 r4a30 r4a31 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_32 r4a31 r4a32 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_33 r4a32 r4a33 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_34 r4a33 r4a34 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_35 r4a34 r4a35 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_36 r4a35 r4a36 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_37 r4a36 r4a37 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_38 r4a37 r4a38 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_39 r4a38 r4a39 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_40 r4a39 r4a40 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_41 r4a40 r4a41 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_42 r4a41 r4a42 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_43 r4a42 r4a43 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_44 r4a43 r4a44 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_45 r4a44 r4a45 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_46 r4a45 r4a46 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_47 r4a46 r4a47 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_48 r4a47 r4a48 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_49 r4a48 r4a49 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_50 r4a49 r4a50 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_51 r4a50 r4a51 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_52 r4a51 r4a52 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_53 r4a52 r4a53 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_54 r4a53 r4a54 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_55 r4a54 r4a55 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_56 r4a55 r4a56 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_57 r4a56 r4a57 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_58 r4a57 r4a58 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_59 r4a58 r4a59 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_60 r4a59 r4a60 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_61 r4a60 r4a61 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_62 r4a61 r4a62 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_63 r4a62 r4a63 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_64 r4a63 r4a64 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_65 r4a64 r4a65 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_66 r4a65 r4a66 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_67 r4a66 r4a67 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_68 r4a67 r4a68 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_69 r4a68 r4a69 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_70 r4a69 r4a70 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_71 r4a70 r4a71 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_72 r4a71 r4a72 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_73 r4a72 r4a73 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_74 r4a73 r4a74 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_75 r4a74 r4a75 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_76 r4a75 r4a76 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4a_77 r4a76 s1 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_1 vdda r4b1 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_2 r4b1 r4b2 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_3 r4b2 r4b3 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_4 r4b3 r4b4 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_5 r4b4 r4b5 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_6 r4b5 r4b6 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_7 r4b6 r4b7 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_8 r4b7 r4b8 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_9 r4b8 r4b9 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_10 r4b9 r4b10 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_11 r4b10 r4b11 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_12 r4b11 r4b12 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_13 r4b12 r4b13 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_14 r4b13 r4b14 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_15 r4b14 r4b15 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_16 r4b15 r4b16 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_17 r4b16 r4b17 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_18 r4b17 r4b18 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_19 r4b18 r4b19 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_20 r4b19 r4b20 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_21 r4b20 r4b21 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_22 r4b21 r4b22 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_23 r4b22 r4b23 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_24 r4b23 r4b24 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_25 r4b24 r4b25 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_26 r4b25 r4b26 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_27 r4b26 r4b27 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_28 r4b27 r4b28 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_29 r4b28 r4b29 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_30 r4b29 r4b30 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_31 r4b30 r4b31 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_32 r4b31 r4b32 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_33 r4b32 r4b33 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_34 r4b33 r4b34 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_35 r4b34 r4b35 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_36 r4b35 r4b36 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_37 r4b36 r4b37 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_38 r4b37 r4b38 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_39 r4b38 r4b39 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_40 r4b39 r4b40 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_41 r4b40 r4b41 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_42 r4b41 r4b42 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_43 r4b42 r4b43 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_44 r4b43 r4b44 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_45 r4b44 r4b45 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_46 r4b45 r4b46 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_47 r4b46 r4b47 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_48 r4b47 r4b48 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_49 r4b48 r4b49 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_50 r4b49 r4b50 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_51 r4b50 r4b51 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_52 r4b51 r4b52 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_53 r4b52 r4b53 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_54 r4b53 r4b54 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_55 r4b54 r4b55 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_56 r4b55 r4b56 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_57 r4b56 r4b57 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_58 r4b57 r4b58 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_59 r4b58 r4b59 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_60 r4b59 r4b60 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_61 r4b60 r4b61 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_62 r4b61 r4b62 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_63 r4b62 r4b63 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_64 r4b63 r4b64 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_65 r4b64 r4b65 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_66 r4b65 r4b66 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_67 r4b66 r4b67 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_68 r4b67 r4b68 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_69 r4b68 r4b69 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_70 r4b69 r4b70 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_71 r4b70 r4b71 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_72 r4b71 r4b72 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_73 r4b72 r4b73 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_74 r4b73 r4b74 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_75 r4b74 r4b75 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_76 r4b75 r4b76 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4b_77 r4b76 s2 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_1 vdda r4c1 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_2 r4c1 r4c2 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_3 r4c2 r4c3 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_4 r4c3 r4c4 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_5 r4c4 r4c5 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_6 r4c5 r4c6 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_7 r4c6 r4c7 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_8 r4c7 r4c8 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_9 r4c8 r4c9 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_10 r4c9 r4c10 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_11 r4c10 r4c11 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_12 r4c11 r4c12 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_13 r4c12 r4c13 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_14 r4c13 r4c14 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_15 r4c14 r4c15 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_16 r4c15 r4c16 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_17 r4c16 r4c17 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_18 r4c17 r4c18 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_19 r4c18 r4c19 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_20 r4c19 r4c20 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_21 r4c20 r4c21 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_22 r4c21 r4c22 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_23 r4c22 r4c23 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_24 r4c23 r4c24 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_25 r4c24 r4c25 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_26 r4c25 r4c26 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_27 r4c26 r4c27 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_28 r4c27 r4c28 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_29 r4c28 r4c29 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_30 r4c29 r4c30 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_31 r4c30 r4c31 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_32 r4c31 r4c32 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_33 r4c32 r4c33 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_34 r4c33 r4c34 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_35 r4c34 r4c35 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_36 r4c35 r4c36 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_37 r4c36 r4c37 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_38 r4c37 r4c38 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_39 r4c38 r4c39 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_40 r4c39 r4c40 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_41 r4c40 r4c41 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_42 r4c41 r4c42 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_43 r4c42 r4c43 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_44 r4c43 r4c44 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_45 r4c44 r4c45 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_46 r4c45 r4c46 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_47 r4c46 r4c47 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_48 r4c47 r4c48 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_49 r4c48 r4c49 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_50 r4c49 r4c50 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_51 r4c50 r4c51 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_52 r4c51 r4c52 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_53 r4c52 r4c53 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_54 r4c53 r4c54 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_55 r4c54 r4c55 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_56 r4c55 r4c56 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_57 r4c56 r4c57 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_58 r4c57 r4c58 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_59 r4c58 r4c59 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_60 r4c59 r4c60 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_61 r4c60 r4c61 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_62 r4c61 r4c62 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_63 r4c62 r4c63 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_64 r4c63 r4c64 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_65 r4c64 r4c65 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_66 r4c65 r4c66 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_67 r4c66 r4c67 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_68 r4c67 r4c68 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_69 r4c68 r4c69 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_70 r4c69 r4c70 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_71 r4c70 r4c71 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_72 r4c71 r4c72 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_73 r4c72 r4c73 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_74 r4c73 r4c74 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_75 r4c74 r4c75 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_76 r4c75 r4c76 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139
xr4c_77 r4c76 s3 sky130_fd_pr__res_generic_po w=1 l=111.68 r=139

* KNEE TRIM
* The segment switches sit at the vdda end, so each sees VSG of 2.5 V or more.
* W=20 L=0.5 gives 360 ohm at 27 C, 6.6 % of a unit, and the four on at code 0
* add 0.4 % to R4. trim4b bypasses the 16-unit segment when bit 4 is set, and
* the others insert their segment when their bit is set.
xtsa16 r4a16 trim4b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsa8 r4a24 trim3 r4a16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsa4 r4a28 trim2 r4a24 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsa2 r4a30 trim1 r4a28 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsa1 r4a31 trim0 r4a30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsb16 r4b16 trim4b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsb8 r4b24 trim3 r4b16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsb4 r4b28 trim2 r4b24 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsb2 r4b30 trim1 r4b28 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsb1 r4b31 trim0 r4b30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsc16 r4c16 trim4b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsc8 r4c24 trim3 r4c16 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsc4 r4c28 trim2 r4c24 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsc2 r4c30 trim1 r4c28 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsc1 r4c31 trim0 r4c30 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CURRENT SOURCES
* own n-wells on the source nodes, so no body effect from the R4 drop
* 120/2 keeps VSG low, so vg sits 0.74 V above vss at 3.0 V, 105 C and high
* resistors, where the amplifier's output cascode still has its gain; L = 2
* because L = 3 and 4 raise the low-VDS output conductance of M3 in the kit's
* model and cost supply rejection. R4 divides their threshold mismatch.
xm1 qe1 vg s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm2 rb vg s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm3 top vg s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58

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
* res_high_po unit 2 x 36.7 (about 6.1k); R1 is three units, R3 fourteen
* R2 is 13 units, a third of a unit and the ladder unit, tapped by the slope
* trim from 13.33 to 14.25 units; code 0 sits at 13.79 units, the nominal
* die's best PTAT gain with the knee at code 0
xr1_1 rb r1n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr1_2 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr1_3 r1n2 qe2 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_1 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_2 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_3 r2n3 r2n4 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_4 r2n4 r2n5 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_5 r2n5 r2n6 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_6 r2n6 r2n7 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_7 r2n7 r2n8 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_8 r2n8 r2n9 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_9 r2n9 r2n10 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_10 r2n10 r2n11 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_11 r2n11 r2n12 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_12 r2n12 r2n13 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2_13 r2n13 vptat vss sky130_fd_pr__res_high_po w=2 l=36.7
* a third of a unit as three in parallel, from R2's top to the ladder's foot
xr2t_1 sl0 r2n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2t_2 sl0 r2n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
xr2t_3 sl0 r2n1 vss sky130_fd_pr__res_high_po w=2 l=36.7
* the unit across the tap ladder, which carries most of the current
xr2l top sl0 vss sky130_fd_pr__res_high_po w=2 l=36.7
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

* SLOPE TRIM
* 64 equal elements across the ladder unit, about 64k against its 6.1k, so the
* taps step by 0.0143 unit (0.10 % of R2, 0.7 ppm/C of tilt). VREF is the root
* of a binary tree of NMOS switches, which carries no DC current, so the
* switches add only to VREF's output impedance. Every pair has one switch on,
* so no node of the tree floats. Level 1 at the taps takes bit 0.
* SLOPE TAPS (typed out by scripts/slope_tree.py)
xrl_1 sl0 sl1 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_2 sl1 sl2 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_3 sl2 sl3 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_4 sl3 sl4 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_5 sl4 sl5 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_6 sl5 sl6 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_7 sl6 sl7 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_8 sl7 sl8 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_9 sl8 sl9 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_10 sl9 sl10 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_11 sl10 sl11 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_12 sl11 sl12 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_13 sl12 sl13 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_14 sl13 sl14 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_15 sl14 sl15 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_16 sl15 sl16 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_17 sl16 sl17 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_18 sl17 sl18 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_19 sl18 sl19 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_20 sl19 sl20 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_21 sl20 sl21 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_22 sl21 sl22 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_23 sl22 sl23 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_24 sl23 sl24 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_25 sl24 sl25 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_26 sl25 sl26 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_27 sl26 sl27 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_28 sl27 sl28 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_29 sl28 sl29 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_30 sl29 sl30 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_31 sl30 sl31 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_32 sl31 sl32 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_33 sl32 sl33 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_34 sl33 sl34 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_35 sl34 sl35 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_36 sl35 sl36 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_37 sl36 sl37 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_38 sl37 sl38 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_39 sl38 sl39 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_40 sl39 sl40 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_41 sl40 sl41 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_42 sl41 sl42 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_43 sl42 sl43 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_44 sl43 sl44 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_45 sl44 sl45 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_46 sl45 sl46 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_47 sl46 sl47 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_48 sl47 sl48 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_49 sl48 sl49 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_50 sl49 sl50 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_51 sl50 sl51 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_52 sl51 sl52 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_53 sl52 sl53 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_54 sl53 sl54 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_55 sl54 sl55 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_56 sl55 sl56 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_57 sl56 sl57 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_58 sl57 sl58 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_59 sl58 sl59 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_60 sl59 sl60 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_61 sl60 sl61 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_62 sl61 sl62 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_63 sl62 sl63 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrl_64 sl63 top vss sky130_fd_pr__res_high_po w=0.69 l=1
xsw1_0 st1_0 tap0b sl0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_1 st1_0 tap0 sl1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_2 st1_1 tap0b sl2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_3 st1_1 tap0 sl3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_4 st1_2 tap0b sl4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_5 st1_2 tap0 sl5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_6 st1_3 tap0b sl6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_7 st1_3 tap0 sl7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_8 st1_4 tap0b sl8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_9 st1_4 tap0 sl9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_10 st1_5 tap0b sl10 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_11 st1_5 tap0 sl11 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_12 st1_6 tap0b sl12 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_13 st1_6 tap0 sl13 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_14 st1_7 tap0b sl14 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_15 st1_7 tap0 sl15 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_16 st1_8 tap0b sl16 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_17 st1_8 tap0 sl17 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_18 st1_9 tap0b sl18 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_19 st1_9 tap0 sl19 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_20 st1_10 tap0b sl20 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_21 st1_10 tap0 sl21 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_22 st1_11 tap0b sl22 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_23 st1_11 tap0 sl23 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_24 st1_12 tap0b sl24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_25 st1_12 tap0 sl25 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_26 st1_13 tap0b sl26 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_27 st1_13 tap0 sl27 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_28 st1_14 tap0b sl28 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_29 st1_14 tap0 sl29 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_30 st1_15 tap0b sl30 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_31 st1_15 tap0 sl31 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_32 st1_16 tap0b sl32 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_33 st1_16 tap0 sl33 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_34 st1_17 tap0b sl34 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_35 st1_17 tap0 sl35 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_36 st1_18 tap0b sl36 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_37 st1_18 tap0 sl37 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_38 st1_19 tap0b sl38 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_39 st1_19 tap0 sl39 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_40 st1_20 tap0b sl40 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_41 st1_20 tap0 sl41 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_42 st1_21 tap0b sl42 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_43 st1_21 tap0 sl43 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_44 st1_22 tap0b sl44 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_45 st1_22 tap0 sl45 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_46 st1_23 tap0b sl46 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_47 st1_23 tap0 sl47 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_48 st1_24 tap0b sl48 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_49 st1_24 tap0 sl49 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_50 st1_25 tap0b sl50 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_51 st1_25 tap0 sl51 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_52 st1_26 tap0b sl52 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_53 st1_26 tap0 sl53 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_54 st1_27 tap0b sl54 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_55 st1_27 tap0 sl55 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_56 st1_28 tap0b sl56 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_57 st1_28 tap0 sl57 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_58 st1_29 tap0b sl58 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_59 st1_29 tap0 sl59 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_60 st1_30 tap0b sl60 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_61 st1_30 tap0 sl61 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_62 st1_31 tap0b sl62 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_63 st1_31 tap0 sl63 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_0 st2_0 tap1b st1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_1 st2_0 tap1 st1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_2 st2_1 tap1b st1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_3 st2_1 tap1 st1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_4 st2_2 tap1b st1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_5 st2_2 tap1 st1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_6 st2_3 tap1b st1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_7 st2_3 tap1 st1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_8 st2_4 tap1b st1_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_9 st2_4 tap1 st1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_10 st2_5 tap1b st1_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_11 st2_5 tap1 st1_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_12 st2_6 tap1b st1_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_13 st2_6 tap1 st1_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_14 st2_7 tap1b st1_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_15 st2_7 tap1 st1_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_16 st2_8 tap1b st1_16 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_17 st2_8 tap1 st1_17 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_18 st2_9 tap1b st1_18 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_19 st2_9 tap1 st1_19 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_20 st2_10 tap1b st1_20 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_21 st2_10 tap1 st1_21 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_22 st2_11 tap1b st1_22 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_23 st2_11 tap1 st1_23 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_24 st2_12 tap1b st1_24 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_25 st2_12 tap1 st1_25 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_26 st2_13 tap1b st1_26 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_27 st2_13 tap1 st1_27 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_28 st2_14 tap1b st1_28 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_29 st2_14 tap1 st1_29 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_30 st2_15 tap1b st1_30 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_31 st2_15 tap1 st1_31 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_0 st3_0 tap2b st2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_1 st3_0 tap2 st2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_2 st3_1 tap2b st2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_3 st3_1 tap2 st2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_4 st3_2 tap2b st2_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_5 st3_2 tap2 st2_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_6 st3_3 tap2b st2_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_7 st3_3 tap2 st2_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_8 st3_4 tap2b st2_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_9 st3_4 tap2 st2_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_10 st3_5 tap2b st2_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_11 st3_5 tap2 st2_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_12 st3_6 tap2b st2_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_13 st3_6 tap2 st2_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_14 st3_7 tap2b st2_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_15 st3_7 tap2 st2_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4_0 st4_0 tap3b st3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4_1 st4_0 tap3 st3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4_2 st4_1 tap3b st3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4_3 st4_1 tap3 st3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4_4 st4_2 tap3b st3_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4_5 st4_2 tap3 st3_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4_6 st4_3 tap3b st3_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4_7 st4_3 tap3 st3_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5_0 st5_0 tap4b st4_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5_1 st5_0 tap4 st4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5_2 st5_1 tap4b st4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5_3 st5_1 tap4 st4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw6_0 vref tap5b st5_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw6_1 vref tap5 st5_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* END OF SLOPE TAPS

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
* each device in two halves, placed cross-coupled with the other's
xma1 dp ga tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xma2 dp ga tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmb1 dn gb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmb2 dn gb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* INPUT CHOPPER
* NMOS alone, because the inputs never rise above 0.9 V
* chop low: rb (non-inverting) to the mirror-side device ma
xsa1 ga chopb rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 gb chopb qe1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 ga chop qe1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 gb chop rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bgr_core
