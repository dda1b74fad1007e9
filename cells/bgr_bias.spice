* bgr_bias
.subckt bgr_bias vdda vss vbp vbpc vbn vbnc

* REFERENCE LOOP
* The loop holds the gate of xnv across the resistor, so the unit current is
* VGS / R. xnv runs at 1 uA per W/L of 0.1, where its VGS rises with temperature
* about as fast as R does, and the high-threshold corner is also the
* high-resistance one. A beta multiplier of W=5 L=20 devices spread 2.8:1 over
* the corners and temperature ends.
* plain source: its current moves vr only through gm of xnv
xp1 b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L of 0.1 for a flat VGS / R over temperature
xnv b vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the unit source and its cascode as diode, so vbp is exact for the copies
xp2 p2 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc2 vbp vbpc p2 p2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 vbp b vr vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RESISTOR
* About 1.35 MOhm of res_high_po. It centres the unit current between ss_cold
* at 105 C (-22 %) and ss with low resistors at -40 C (+23 %).
xr1 vr r1 vss sky130_fd_pr__res_high_po w=1 l=410
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=410
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=410
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=410
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=410
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=410
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=1 l=410
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=1 l=410
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=1 l=410
xr10 r9 vss vss sky130_fd_pr__res_high_po w=1 l=410

* UNIT SINK GATE
* a unit source into a unit sink with its cascode, as the copies run
xp3 p3 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc3 vbn vbpc p3 p3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc3 vbn vbnc n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 n3 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS CASCODE BIAS
* Half-width copies at 0.5 uA. The top device matches the cascode and the
* triode device under it sets about 0.3 V across the unit sink.
xp4 vbnc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnct vbnc vbnc sn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncb sn vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=20 ad=0.377 as=0.377 pd=3.18 ps=3.18

* PMOS CASCODE BIAS
* same scheme for 0.3 V across the unit source; wells on the sources as in
* the amplifier's cascodes
xn5 vbpc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpct vbpc vbpc sp sp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcb sp vbpc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOOP COMPENSATION
* The path through xm2, xp2 and xp1 is positive feedback and outruns xnv above
* the corner of R and the capacitance on vr. The capacitor on b makes that
* node dominant and the one on vbp slows the mirror, for about 80 deg.
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcp vdda vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* START-UP
* The start-up acts while the unit sources carry no current or vbn is low.
* An outage of vdda leaves vbn charged with the bias dead, so vbn alone does
* not tell a running bias. While it acts, the long pull-up holds y high, xsi
* lifts b, which turns on xm2, and xsv pulls vbpc down, because the cascode
* stack has no current before vbn rises. Once both hold, xsk and xskn pull y
* to under 70 mV against the pull-up's 0.2 to 0.3 uA. The pull-up's gates sit
* on vss: with them on vbn, the plain DC sweep at ss_cold does not converge
* under the configuration's iteration cap.
xsu1 vdda vss su1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu2 su1 vss su2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu3 su2 vss su3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu4 su3 vss su4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu5 su4 vss su5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu6 su5 vss y vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current sense: half a unit source and its cascode into a diode of half
* xsk, about 0.5 uA. Through the cascode, vbp low with vbpc high reads as no
* current. The diode's gate discharges through itself during an outage.
xsc sc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscc ss vbpc sc sc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd ss ss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsk y ss sk vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xskn sk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsi vdda y b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv vbpc y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_b b vss 2f
cw_vr vr vss 2f
cw_p2 p2 vss 2f
cw_p3 p3 vss 2f
cw_n3 n3 vss 2f
cw_sn sn vss 2f
cw_sp sp vss 2f
cw_su1 su1 vss 2f
cw_su2 su2 vss 2f
cw_su3 su3 vss 2f
cw_su4 su4 vss 2f
cw_su5 su5 vss 2f
cw_y y vss 2f
cw_ss ss vss 2f
cw_sc sc vss 2f
cw_sk sk vss 2f
cw_r1 r1 vss 2f
cw_r2 r2 vss 2f
cw_r3 r3 vss 2f
cw_r4 r4 vss 2f
cw_r5 r5 vss 2f
cw_r6 r6 vss 2f
cw_r7 r7 vss 2f
cw_r8 r8 vss 2f
cw_r9 r9 vss 2f
.ends bgr_bias
