# bgr bandgap reference

bgr is a curvature-corrected bandgap reference hard macro for the 3.3 V analog rail of a SKY130 optical-link receiver. It delivers VREF of about 1.212 V into 5 pF with no DC load, from 3.0 to 3.6 V and from -40 to 105 C, with a box-method drift of 3 to 9 ppm/C on the nominal die at the three corners and under 6.3 ppm/C on every judging die after the two-insertion trim. VREF biases the TIA and the offset DAC of the limiting amplifier. A serial test-access register on the 1.8 V logic supply selects a production test mode that exposes the first-order curve, routes internal nodes to a buffered test pin and chops the error amplifier, and it holds the codes of two fuse-free trims: a 5-bit code that moves the correction's knee and a 6-bit code that sets the PTAT gain. Every figure in this datasheet is at code 0 of both (untrimmed) unless it is marked as trimmed.

## Description

```
 vdda ──┬───────────────┬───────────────────────┬─────────────┐
   ┌────┴─────┐ vbp vbpc vbn vbnc  ┌────────────┴──┐     ┌────┴────┐
   │ bgr_bias ├───────────────────►│    bgr_ea     │     │ bgr_buf ├──► test (20 pF, 10 MOhm)
   └──────────┘                    └──┬─────────▲──┘     └────▲────┘
                                   vg │         │ dp dn tail  │
   ┌──────────────────────────────────▼─────────┴──┐     ┌────┴────┐
   │ bgr_core (drawn)                               ├────►│ bgr_mux │
   │ M1..M3 with R4, Q1:Q2 = 1:8, R1 R2 R3, M6,     │     └─────────┘
   │ input pair and input chopper                   │  vref vbe vptat
   └───────────────────┬────────────────────────────┘
                       └──► vref (5 pF)
 sclk sdi sen rst_n ──► bgr_tar (vccd) ──► 17 x bgr_ls ──► tm sel_* m6off chop trim slope (vdda)
```

Three matched PMOS sources M1 to M3 share the gate vg of the error amplifier. M1 feeds Q1, and M2 feeds R1 in series with Q2, which has eight times the emitter area. The amplifier holds the top of R1 at the emitter of Q1, so every branch carries VT ln 8 / R1. M3 drives the output string through R2 to vptat and through R3 to vbe, the emitter of Q3. VREF is taken from a tap near the top of R2, so it is the sum of VBE and the PTAT drop across R3 and the part of R2 below the tap (see Slope trim below).

Each source has its own copy of R4 (res_generic_po, about 360 kOhm) in its source lead. This degeneration raises the output resistance of M1 to M3 by 1 + gm R4, so they need no cascode, and it divides their threshold mismatch by the drop of about 1 V across R4 rather than by their overdrive. Each source sits in its own n-well on its source node, so the drop adds no body effect. R1 to R3 are res_high_po. Because res_generic_po has the larger temperature coefficient (+892 against +514 ppm/K in the kit's models), the drop I R4 rises faster than temperature and forms a PTAT-squared node at the source of M3.

M6, two W=1 L=20 thick-oxide PMOS in series, has its gate on that node and its source on vdda. It stays off until I R4 passes its threshold above room temperature, and above that knee it injects a current into vptat. The current flows through R3 and Q3 only and lifts the hot end of the first-order curve. With M6 off the box TC of the nominal die is 51 to 55 ppm/C over the three corners, and with M6 on it is 3 to 9 ppm/C.

The error amplifier is a folded cascode with a PMOS input pair, because its inputs sit at VBE. It drives vg through an NMOS follower whose body sits on its source, so the cascode's output works about 0.8 V above vg and keeps its gain where the R4 drop leaves vg near 0.3 V (R4 at its high kit limit and R1 at its low one, at 3.0 V and 105 C). The compensation capacitor returns from the cascode's output to vdda, so vg follows the supply through the follower above the loop's pole. The input pair and its chopper switches are drawn in bgr_core beside the bipolars. The chopper swaps the pair's inputs and, at the same time, the folded branches, so the loop stays negative in both phases and VREF moves by twice the amplifier's output-referred offset. bgr_ea also holds the start-up of the core loop, which pulls vg low until the core carries current.

bgr_bias is a self-biased cascode reference that feeds bgr_ea and bgr_buf. Its start-up acts while the bias sources carry no current or vbn is low, so the macro also comes back after an outage or a dip of vdda that leaves charge on the bias lines. The test path is a 3:1 transmission-gate mux (bgr_mux) onto vref, vbe and vptat, followed by a PMOS-input folded-cascode buffer in unity gain (bgr_buf) that drives the test pin. The buffer is powered only in test mode, and its output is high impedance otherwise. Seventeen level shifters (bgr_ls) take the register's decoded outputs and both trim codes to vdda, and each gives its normal-mode level while vccd is absent, which is also code 0 of both trims.

Each copy of R4 is a chain of 77 equal units, each a straight strip of 111.68 um with its heads contacted up to the resistor marker. The schematic carries the heads, contacts and links that the kit's model leaves out, 139 Ohm a unit as Magic's resistance extraction gives them (note bgr_core layout). From vdda it holds a 16-unit segment, segments of 8, 4, 2 and 1 unit, and 46 fixed units. PMOS switches bypass the segments, so the trim code c (two's complement, -16 to +15) leaves 62 + c units in every copy. The three copies move together and keep their match. One code is one unit, 1.6 % of R4, and moves the knee by about 2.5 C. Code 0 is the design that every binding row judges, with four switches on in series (0.4 % of R4).

The slope trim sets the PTAT gain of VREF. R2 is 13 units, a third of a unit (three units in parallel) and one more unit across a ladder of 64 equal small res_high_po elements, about 64 kOhm against the unit's 6.1 kOhm. The ladder's 64 lower nodes are taps, and a binary tree of 126 NMOS switches, driven by the six bits of the slope code, connects one tap to vref. The tree carries no DC current, since VREF has no DC load, so its switches add only to VREF's output impedance. Each code step moves the tap by 0.0143 unit, 0.10 % of R2, which tilts VREF by about 0.7 ppm/C, and the 64 codes span s = 0.951 to 1.015 of the 14-unit R2 that the design had before. M6's current flows through R3 alone, so the slope code does not change the m6off step. The R4 unit length and the tap of code 0 put the nominal die's best knee and PTAT gain at code 0 of both trims.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vccd | supply | 1.62 to 1.98 V | logic supply |
| vss | ground | | single ground of both domains |
| vref | output | vdda | reference, 5 pF, no DC load |
| test | output | vdda | buffered test node, 20 pF and 10 MOhm, high impedance when tm is 0 |
| sclk | input | vccd | shift clock, rising edge active |
| sdi | input | vccd | serial data in |
| sen | input | vccd | shift enable |
| rst_n | input | vccd | asynchronous reset, active low |
| sdo | output | vccd | serial data out, bit 15 of the shift register |

The system's power-on and brown-out reset must hold rst_n low whenever vccd is below 1.62 V, because the register's flip-flops return from a supply dip in a random state.

## Register

The test-access register is a 16-bit shift register with a shadow register, timed for a 20 MHz sclk. A frame is shifted MSB first while sen is high. A rising sclk with sen low ends the frame and loads the shadow register only if exactly 16 bits were shifted, so a short or long frame is dropped. One sclk with sen low before the first frame clears any earlier aborted frame. The frame rules are given in full in the note Test-access register, section Frames.

| Bits | Field | Reset | Function |
|---|---|---|---|
| 0 | tm | 0 | test mode, powers bgr_buf and enables bgr_mux. While tm is 0, sel, m6off and chop have no effect. |
| 2:1 | sel | 00 | tapped node, 00 vref, 01 vbe, 10 vptat, 11 vref |
| 3 | m6off | 0 | correction current off |
| 4 | chop | 0 | chopper phase |
| 7:5 | slope[2:0] | 000 | low bits of the slope code (see Slope trim) |
| 12:8 | trim | 0 | knee trim code, two's complement, -16 to +15 units of R4 (see Trim). Acts in normal mode and in test mode. |
| 15:13 | slope[5:3] | 000 | high bits of the slope code, two's complement, -32 to +31 taps of the PTAT gain. Acts in normal mode and in test mode. |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda | 3.0 | 3.3 | 3.6 | V |
| vccd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| Load on vref | | 5 | | pF |
| Load on test | | 20 pF and 10 MOhm | | |

## Electrical characteristics

The figures come from `signoff run` on the extracted core (capacitance only, with the R4 heads that the schematic carries) with the schematic of every other cell, at the three locked corners, except the line regulation, which comes from `make datasheet` on the same netlists. tt is tt process at 3.3 V and 27 C, ss_cold is ss at 3.0 V, -40 C and high resistors, and ff_hot is ff at 3.6 V, 105 C and low resistors. These corners carry no mismatch and no process spread within a corner, so they describe the nominal die at each corner. Typ is the tt figure, and min and max are taken over the three corners unless the conditions say otherwise. The run column names the configuration of `signoff run` and its row, or the make target and bench. The limits are the specification's, except those marked as the project's own.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Run | Netlist |
|---|---|---|---|---|---|---|---|---|
| VREF | normal mode | 1.2120 | 1.2120 | 1.2127 | 1.17 to 1.25 at tt, 1.14 to 1.28 | V | bgr.toml, vref_typ and vref | extracted core |
| Box TC, nominal die | -40 to 105 C, M6 on, code 0 | 3.1 | 3.1 | 9.0 | 25 max at tt (15 stretch), 40 max | ppm/C | bgr.toml, tc_typ and tc | extracted core |
| Box TC, M6 off, nominal die | -40 to 105 C | 51.4 | 53.4 | 54.5 | recorded, no limit | ppm/C | bgr.toml, model bench (its transistor sweep with M6 off) | extracted core |
| Box TC, 40 judging dies | tt, process and mismatch, code 0: mean, sigma, largest | | 14.8 (sigma 9.0) | 37.1 | recorded (8 dies over 25, none over 40) | ppm/C | bgr_montecarlo.toml, summary of make check | extracted core |
| Box TC, 40 judging dies, one-insertion flow | mean, sigma, largest | | 9.2 (sigma 5.9) | 23.8 | 10 max, mean 10 max, sigma 5 max (project, largest and sigma pending) | ppm/C | bgr_montecarlo.toml, trim_mc_tc and the two after it | extracted core |
| Box TC, 40 judging dies, two-insertion flow | mean, sigma, largest | | 3.8 (sigma 0.7) | 6.2 | 8 max, mean 5 max (project) | ppm/C | bgr_montecarlo.toml, trim2_mc_tc and trim2_mc_tc_mean | extracted core |
| Line regulation | tt, 3.0 to 3.6 V, at -40, 27 and 105 C | 0.16 | 0.23 | 0.54 | recorded, no limit | mV/V | `make datasheet`, line bench | extracted core |
| PSRR | DC to 1 kHz, worst in band | 70.0 | 70.8 | 70.8 | 50 min | dB | bgr.toml, psrr | extracted core |
| PSRR | 1 kHz to 10 MHz, worst in band | 33.1 | 33.4 | 34.3 | recorded, no limit | dB | `make datasheet`, drive bench | extracted core |
| Output impedance of VREF | DC to 1 kHz, 5 pF on vref | 197 | 218 | 243 | recorded, no limit | kOhm | `make datasheet`, drive bench | extracted core |
| VREF sigma | 30 mismatch samples at tt | | 8.0 | | 15 max | mV | bgr.toml, vref_sigma | extracted core |
| VREF sigma, mean of both chopper phases | 30 mismatch samples at tt | | 2.01 | | 5 max (project) | mV | bgr.toml, vref_sigma_chopped | extracted core |
| Settling | 10 us vdda ramp, to within 1 % | 28.7 | 31.9 | 38.3 | 50 max | us | bgr.toml, settling | extracted core |
| Settling after an outage | vdda from its running level to 0 V in 2 us, off for 5, 20 or 100 us (or at 0.3 or 0.6 V for 20 us), then the 10 us ramp, one case after the other, to within 1 %, worst case | 14.7 | 14.7 | 16.7 | 50 max (project) | us | bgr.toml, restart_settling | extracted core |
| VREF after a slow start | 1 ms vdda ramp | 1.2120 | | 1.2127 | 1.14 to 1.28 | V | bgr.toml, startup_slow | extracted core |
| Test-access sequence | whole circuit with the register in d_cosim, modes that misbehave | | 0 | 0 | 0 | | bgr.toml, function | extracted core |
| Start-up without vccd | vdda ramped, vccd at 0 V, failed checks | | 0 | 0 | 0 (project) | | bgr.toml, vccd_absent | extracted core |
| Supply current | tt, test mode off | | 22.2 | | 40 max at tt | uA | bgr.toml, supply_current | extracted core |
| Output noise | 1 kHz, estimate from .noise | 1.24 | 1.29 | 1.37 | 2 max (stretch) | uV/rtHz | bgr.toml, noise | extracted core |
| Loop phase margin | both chopper phases | 80.5 | 80.7 | 81.0 | 45 min | deg | bgr.toml, loop_stability | extracted core |
| DC loop gain | both chopper phases | 71.0 | 72.3 | 72.8 | 60 min (project) | dB | bgr.toml, loop_gain | extracted core |
| Lowest vg | -40 to 105 C | 0.65 | 1.04 | 1.37 | recorded, no limit | V | bgr.toml, tc bench | extracted core |
| Test buffer phase margin | 20 pF and 10 MOhm | 71.0 | 71.5 | 71.8 | 45 min | deg | bgr.toml, buffer_stability | extracted core |
| Test-path error | every tap, no mismatch | 0.81 | 0.95 | 1.08 | 3 max | mV | bgr.toml, test_path | extracted core |
| Model against transistors | -40 to 105 C, corner supply | 0.14 | 0.16 | 0.22 | 2 max | mV | bgr.toml, model | model against extracted core |
| Model against transistors | -40 to 105 C, other end of 3.0 to 3.6 V | 0.11 | 0.27 | 0.27 | 2 max (project) | mV | bgr.toml, model_supply | model against extracted core |
| Model against transistors | -40 to 105 C, M6 off | 0.08 | 0.12 | 0.16 | 2 max (project) | mV | bgr.toml, model_m6off | model against extracted core |
| Register setup slack | routed, worst of slow and fast corners, 5 % derate | 29.5 | | | 0 min | ns | bgr.toml, logic_setup | routed register |
| Register hold slack | routed, worst of slow and fast corners, 5 % derate | 0.10 | | | 0 min | ns | bgr.toml, logic_hold | routed register |
| Box TC after the one-insertion flow, nominal die | procedure at 85 C and 3.3 V, then -40 to 105 C at the corner | 3.1 | 3.1 | 5.9 | 10 max (project) | ppm/C | bgr.toml, trim_tc | extracted core |
| Box TC after the two-insertion flow, nominal die | procedure at 85 C and 25 C and 3.3 V, then -40 to 105 C at the corner | 2.7 | 3.1 | 4.1 | 8 max (project) | ppm/C | bgr.toml, trim2_tc | extracted core |

The die-to-die rows are the spread of 40 judging dies drawn from the kit's process statistics and its mismatch together, at tt, which set none of the trims' constants (see Spread). A die's drift can lie far from the nominal die's, and the nominal figures are no guarantee for a die. The line regulation is the change of VREF between 3.0 and 3.6 V divided by 0.6 V, computed by scripts/datasheet_plots.py from the line bench. `signoff run signoff/bgr_crossings.toml` runs the tc, startup, restart, buffer, testpath, psrr and loop benches at the crossings that the locked corners miss, also on the extracted core, and the restart bench also at ss, 3.6 V and 105 C with high resistors. Every row holds there. PSRR falls to 61.2 dB at ss, 3.0 V and 105 C with high resistors, and to 59.1 dB at ff, 3.0 V and 105 C with low resistors. The lowest vg there is 0.60 V, the DC loop gain 67.1 dB or more, the longest settling 38.4 us after a fresh ramp and 21.6 us after an outage (ss, 3.0 V, 105 C, high resistors).

The kit's corners move res_generic_po and res_high_po together. With R1 to R3 stretched alone to the opposite kit limit from R4 (`signoff run signoff/bgr_spreads.toml`, schematic), the box TC at code 0 reaches 108.7 ppm/C at tt and 238.4 ppm/C at ss, 3.0 V with R4 high and R1 low, and 60.2 to 61.0 ppm/C with R4 low and R1 high. At ss, 3.0 V and 105 C with R4 high and R1 low the loop stays closed (60.1 dB of gain, the folded cascode's output at 0.87 V), but vg falls to 0.16 V and M3 leaves saturation, so VREF's supply rejection there is 11.8 dB. These untrimmed rows are not met and stand on the project's pending list. The longer R4 that puts the nominal die's best knee at code 0 makes them worse than before (90.4 to 95.1 ppm/C and vg at 0.27 V). After the one-insertion flow the same spreads give 7.2 to 26.6 ppm/C with vg at 0.59 V or more (see Trim). The two-insertion flow, run at the same spreads by the trim bench outside CI, gives 2.8 to 6.3 ppm/C.

## What VREF can drive

VREF comes from M3's drain through R2, R3 and Q3, outside the amplifier's loop, so it is a high-impedance node. The figures below come from `signoff sim signoff/bgr.toml drive --corner tt,ss_cold,ff_hot` (in `make datasheet`), on the extracted core with the schematic of every other cell, and carry no limit yet.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Output impedance, DC to 1 kHz | 218 | 243 | 197 | kOhm |
| DC load that moves VREF by 1 mV, drawn or pushed in | 4.6 | 4.1 | 5.1 | nA |
| Lowest VREF after a 1 pF capacitor at 0 V is switched on | 1.016 | 1.016 | 1.017 | V |
| Time after that until VREF is back within 1 mV | 7.3 | 8.1 | 6.6 | us |
| Largest switched charge that keeps VREF within 1 mV (estimate) | 5.2 | 5.2 | 5.2 | fC |
| Largest capacitor at 0 V switched on that keeps VREF within 1 mV (estimate) | 4.3 | 4.3 | 4.3 | fF |
| Largest load capacitance that still settles within 1 % in 50 us after a 10 us ramp | 27.7 | 17.2 | 35.2 | pF |
| PSRR at 10 kHz | 54.6 | 54.2 | 54.7 | dB |
| PSRR at 100 kHz | 37.5 | 38.1 | 37.0 | dB |
| PSRR, worst from 1 kHz to 10 MHz | 33.4 at 10 MHz | 34.3 at 10 MHz | 33.1 at 10 MHz | dB |
| PSRR at 10 MHz | 33.4 | 34.3 | 33.1 | dB |

So VREF holds 1 mV with a DC load of up to 4 nA, a switched charge of up to 5 fC (4 fF switched from 0 V) and a load capacitance of up to 17 pF at every corner, which also meets the settling row. The slope trim's switch tree adds 14 to 50 kOhm in series with VREF, which is part of the output impedance above. A load that draws more current or charge needs a buffer between VREF and it. The charge estimates come from charge sharing with the 5.2 pF that the kick finds on vref. Above the loop's bandwidth VREF follows the supply through the output branch and the follower, and the supply rejection falls from about 71 dB to 37 to 38 dB near 126 kHz, rises to 39 to 41 dB at 1 MHz and falls to 33 to 34 dB at 10 MHz, its lowest above 1 kHz (Figure 3).

## Test modes

In normal mode (tm = 0) the buffer is off, the test pin is released and every field of the register but the two trim codes is ignored. A tester enters a test mode by writing a word with tm set. The words below cover the usual steps.

| Word | Mode | Test pin |
|---|---|---|
| 0x0000 | normal | released |
| 0x0001 | test mode, VREF tapped | VREF |
| 0x0003 | VBE tapped | VBE of Q3 |
| 0x0005 | VPTAT tapped | vptat |
| 0x0009 | M6 off, VREF tapped | VREF without the correction |
| 0x0011 | chopper phase 1, VREF tapped | VREF with the amplifier's offset reversed |

The three taps separate a curvature fault from an amplifier fault. VREF minus VPTAT is the drop across R2, the first-order PTAT term, and VPTAT minus VBE carries the correction current through R3. The test path reads each tap within 3 mV at every corner.

The m6off step is read at a hot insertion, 85 C or above, where M6 carries its whole correction. The tc curves (Figure 1) give a step of 6.4 to 7.3 mV at 85 C and 9.3 to 10.6 mV at 105 C over the three corners, and under 0.9 mV at 25 C. The system bench requires a step of 2 to 20 mV at ff_hot (105 C) and under 2 mV at 27 C and below. A step of several millivolts at room temperature shows a knee that has moved far below its place.

The chopper step is VREF in phase 1 minus VREF in phase 0. Half of it is the amplifier's offset referred to VREF. The mean of the two phases has a sigma of 2.01 mV over the mismatch samples, against 7.97 mV in phase 0 alone.

VREF moves after each mode change and each code written, and a tester must wait this out before reading. The figures below come from the system bench of `signoff run signoff/bgr.toml` on the extracted core, which also counts any window whose last 5 us leaves either band as a failure (there are none). The 0.1 mV band is the resolution at which the production test reads VREF. Each code is written from code 0 and then written back.

| Change | Lowest VREF (tt / ss_cold / ff_hot) | Highest VREF (tt / ss_cold / ff_hot) | Within 1 % after | Within 0.1 mV after |
|---|---|---|---|---|
| Start-up | | 1.302 / 1.280 / 1.314 V | | |
| Test mode on, VREF tapped | 1.180 / 1.190 / 1.171 V | 1.236 / 1.235 / 1.242 V | 3.15 us at most | 20.35 us at most |
| VBE tapped | 1.176 / 1.183 / 1.173 V | 1.213 / 1.213 / 1.213 V | 0.95 us at most | 12.65 us at most |
| VPTAT tapped | 1.207 / 1.209 / 1.205 V | 1.215 / 1.216 / 1.215 V | 0 us at most | 10.25 us at most |
| M6 off, VREF tapped | 1.199 / 1.202 / 1.198 V | 1.215 / 1.216 / 1.209 V | 0 us at most | 10.35 us at most |
| Chopper phase 1 | 1.212 / 1.213 / 1.205 V | 1.212 / 1.213 / 1.212 V | 0 us at most | 7.05 us at most |
| Test mode off, chopper back to phase 0 | 1.200 / 1.206 / 1.186 V | 1.225 / 1.222 / 1.225 V | 2.75 us at most | 20.65 us at most |
| Knee code +15 | 1.162 / 1.174 / 1.149 V | 1.218 / 1.218 / 1.224 V | 5.75 us at most | 14.65 us at most |
| Code 0 after +15 | 1.212 / 1.210 / 1.212 V | 1.273 / 1.255 / 1.295 V | 5.15 us at most | 12.35 us at most |
| Knee code -16 | 1.211 / 1.212 / 1.204 V | 1.286 / 1.268 / 1.306 V | 4.55 us at most | 10.45 us at most |
| Code 0 after -16 | 1.148 / 1.165 / 1.123 V | 1.212 / 1.213 / 1.212 V | 5.15 us at most | 12.45 us at most |
| Knee code -1 | 1.212 / 1.213 / 1.211 V | 1.218 / 1.218 / 1.219 V | 0 us at most | 7.45 us at most |
| Code 0 after -1 | 1.200 / 1.203 / 1.197 V | 1.212 / 1.213 / 1.212 V | 0.45 us at most | 6.15 us at most |
| Slope code +31 | 1.214 / 1.214 / 1.214 V | 1.220 / 1.219 / 1.222 V | 0 us at most | 4.65 us at most |
| Code 0 after +31 | 1.212 / 1.213 / 1.212 V | 1.220 / 1.219 / 1.222 V | 0 us at most | 4.95 us at most |
| Slope code -32 | 1.204 / 1.206 / 1.202 V | 1.210 / 1.211 / 1.210 V | 0 us at most | 4.35 us at most |
| Code 0 after -32 | 1.206 / 1.208 / 1.204 V | 1.212 / 1.213 / 1.212 V | 0 us at most | 4.75 us at most |
| Slope code -22 | 1.206 / 1.208 / 1.205 V | 1.210 / 1.211 / 1.210 V | 0 us at most | 4.05 us at most |
| Code 0 after -22 | 1.209 / 1.210 / 1.208 V | 1.212 / 1.213 / 1.212 V | 0 us at most | 3.95 us at most |

The 0.1 mV times come from the system bench's maximum time step of 0.5 us and are taken against VREF's level at the end of each window, so they can read short by a few microseconds.

Knee code -16 switches the 16-unit segment in or out, which kicks VREF by up to 8 % for a few microseconds. Knee code -1 toggles every trim switch at once but moves the knee by one unit, so its kick is small. A slope code moves VREF straight to its new level: the tree's switches carry no current and only move VREF's tap. The dip on leaving the test mode comes from the overlap of the chop lines at the amplifier's branch switches. A non-overlapping chop drive would remove it and is not built.

### Production test

Two flows set the trims (doc/trim.md gives their design). The one-insertion flow sets the knee code at 85 C. The two-insertion flow reads the first-order slope at 85 C and 25 C against the die's own thermometer and sets both codes, and it holds every judging die under 8 ppm/C (see Trim). Both run at 3.3 V on vdda and 1.8 V on vccd, read the test pin 25 us or more after the frame that set the mode, and screen the amplifier and the correction in the same pass. The Test modes table gives the system bench's time to 0.1 mV after each frame, which can read short by a few microseconds.

The first frame is preceded by one sclk with sen low. A word carries the knee code c in bits 12:8 (c + 32 for a negative code) and the slope code k in bits 7:5 (its low three bits) and 15:13 (its high three bits), so the words below are written with the codes in place. The knee search is the one of the Trim section, with the slope code at 0.

| Step | Flow | Insertion | Word (tm, sel, m6off, chop set as shown) | Reading |
|---|---|---|---|---|
| 1 | both | 85 C | tm, M6 off, knee c, for each trial code c | V_off(c) |
| 2 | both | 85 C | tm, knee c, for each trial code c | V_on(c), step = V_on - V_off |
| 3 | both | 85 C | tm, M6 off, chop, code 0 | V_chop; the chop step is V_chop - V_off(0) |
| 4 | two | 85 C | tm, M6 off, knee c, slope -32 | V_lo |
| 5 | two | 85 C | tm, M6 off, knee c, slope 0; then sel = vptat | V_0, V_pt |
| 6 | two | 85 C | the same with chop | V_0', V_pt' |
| 7 | two | 25 C | steps 4 to 6 again, same knee code | |
| 8 | two | 25 C | tm, M6 off, knee c, slope k | V_k, the check reading |
| 9 | both | | the final codes with tm = 0 | |

The one-insertion flow needs 0.1 mV of resolution. The two-insertion flow's readings are averaged to 10 uV, with the pin loaded by 10 MOhm as in the operating conditions, on which its constants were set: the test buffer's error follows the load current, and at 1 GOhm it would drift by about 0.16 mV between the insertions, three slope codes (a review run, not in CI). The thermometer is P = ((V_0 - V_pt) + (V_0' - V_pt')) / 2 at each insertion, and the slope code is the one whose (V(85) - V(25)) / (P(85) - P(25)), a straight line in the code through codes -32 and 0, lies nearest -0.1125 - 0.01 (step - 6.39 mV). The insertion temperatures never enter, so a handler that is off by 1 C still lands within 8 ppm/C on every die and corner checked.

| Flow | Insertions | Readings at 85 C | Readings at 25 C | Frames | Test time, not counting the handler |
|---|---|---|---|---|---|
| one-insertion | 85 C | 13 (12 for the knee, 1 for the chop step) | | 14 | 14 x 26 us plus 13 readings at 0.1 mV |
| two-insertion | 85 C, then 25 C | 18 (the same 13, and 5 for the slope) | 6 (5 for the slope, 1 check) | 25 | 25 x 26 us plus 24 readings averaged to 10 uV |

Each frame takes 0.8 us at 20 MHz and the wait after it 25 us, so the codes cost well under a millisecond, and the test time is set by the tester's reading time and, for the two-insertion flow, by the second insertion.

A die is rejected when:

- the chop step lies outside +-80 mV at 85 C (an amplifier fault: the input pair, its chopper or the folded branches);
- the step falls from one trial code to a higher one, the step at knee code +15 is under 1 mV, or the final step lies more than 1 mV from 6.39 mV (a curvature fault: M6, its switch or clamp, R4 or a trim switch);
- in the two-insertion flow, the thermometer does not rise from 25 C to 85 C, or the check reading V_k lies more than two code steps from the line through V_lo and V_0 (an open ladder element or a stuck line of the tap tree).

A code at the end of its range is not a reject. A knee code of +15 or -16 means that the die's R4 against R1 lies beyond what the trim covers, and its TC is what the spread rows show. A slope code of -32 or +31 means that the die asked for more, and it keeps the end code. On the judging dies two dies asked for +38.6 and +42.3 and kept 3.9 and 4.6 ppm/C at +31.

| Reading at 85 C, 3.3 V | tt | ss, high resistors | ff, low resistors | Window |
|---|---|---|---|---|
| m6off step at code 0 | 6.4 mV | 7.3 mV | 6.6 mV | recorded |
| chop step, judging dies | mean -0.2 mV, sigma 16.1 mV, -36.3 to +24.9 mV | | | +-80 mV |

The corner values come from the trim bench of `signoff run signoff/bgr.toml` on the extracted core, with the process and resistors of each corner and the tester's temperatures and supply. They carry no mismatch, so their chop step is zero; the judging dies' chop steps come from `signoff run signoff/bgr_montecarlo.toml`, none of them outside the window.

## Spread, untrimmed and trimmed

The spread was measured on 40 judging dies drawn from the kit's process statistics together with its mismatch, at tt, 3.3 V, on the extracted core (`signoff run signoff/bgr_montecarlo.toml`, seeds 1001 to 1040, which set none of the trim's constants). As shipped, the kit's process parameters do not move the sheet resistances, so the bench draws each parameter of the kit's statistics block once a die (scripts/process_mc.py). Over the 40 dies one unit of res_generic_po has a sigma of 2.08 % and one unit of res_high_po 3.09 %, against the kit's 2.5 % and 3.5 % for the sheets alone, so both materials move and move apart.

| 40 judging dies, tt, 3.3 V, extracted core | Mean | Sigma | Largest | Over 25 ppm/C | Dies made worse than at code 0 |
|---|---|---|---|---|---|
| Box TC at code 0 | 14.78 ppm/C | 9.02 ppm/C | 37.09 ppm/C | 8 | |
| Box TC after the one-insertion flow | 9.17 ppm/C | 5.87 ppm/C | 23.76 ppm/C | 0 | 7, by 1.5 to 7.2 ppm/C |
| Box TC after the two-insertion flow | 3.76 ppm/C | 0.67 ppm/C | 6.21 ppm/C | 0 | 2, by 0.80 and 1.22 ppm/C |

| VREF at 27 C, 40 judging dies | Mean | Sigma | 3 sigma | Range |
|---|---|---|---|---|
| code 0 | 1.21185 V | 9.24 mV | 2.29 % | 1.1967 to 1.2327 V |
| after the one-insertion flow | 1.21175 V | 9.02 mV | 2.23 % | 1.1972 to 1.2328 V |
| after the two-insertion flow | 1.21258 V | 9.28 mV | 2.29 % | 1.1948 to 1.2355 V |

The nominal die's figures at the locked corners are in the electrical table; a die's drift can lie far from them, and only the rows above describe the spread. The resistors set the spread of the knee, R4 against R1 and M6's threshold. The bipolars' IS and XTI mismatch and the amplifier's offset drift set the spread of the first-order slope, which the one-insertion flow cannot see and the two-insertion flow reads. The amplifier's offset dominates the spread of VREF, and neither flow trims VREF's level: the slope trim moves it by up to 8 mV at the ends of its range. The same dies with one group of sources at a time are run by `make montecarlo-sources` (not in CI, and not run on this design).

## Trim

Both trims are set at production test and are volatile: the system must write both codes after every power-up and every reset of the register, before VREF is used. Reset and a missing vccd give code 0 of both, which is also the nominal die's best pair. A change of the knee code while the macro runs disturbs VREF by up to 9 % for about 10 us (design review TR-3), and a change of the slope code moves VREF straight to its new level, so neither code is changed while the receiver relies on VREF.

The knee search sets the code whose m6off step at 85 C lies nearest 6.39 mV, the nominal die's step at code 0:

1. Search by bisection over the offset code c + 16, from the top bit down, starting at code 0. Read the m6off step at each trial code (steps 1 and 2 above). A step at or below 6.39 mV keeps the trial bit, a step above clears it. Five trials fix the code.
2. Read the step at the next code up as well, unless the code is +15, and keep whichever of the two lies nearer 6.39 mV.
3. Reject the die if the final step lies more than 1 mV from 6.39 mV.

| Trimmed TC | Conditions | Figure | Limit | Run | Netlist |
|---|---|---|---|---|---|
| tt, ss_cold, ff_hot | one-insertion flow, TC at the corner | 3.1, 4.1, 5.9 ppm/C (knee codes 0, -1, 0) | 10 max (project) | bgr.toml, trim_tc | extracted core |
| tt, ss_cold, ff_hot | two-insertion flow, TC at the corner | 3.1, 4.1, 2.7 ppm/C (knee codes 0, -1, 0, slope codes 0, 0, -6) | 8 max (project) | bgr.toml, trim2_tc | extracted core |
| tt, ss_cold, ff_hot | two-insertion flow, insertions 1 C off either way | 3.1, 4.1, 3.5 ppm/C | 8 max (project) | bgr.toml, trim2_insertion_error | extracted core |
| 40 judging dies | one-insertion flow, largest / mean / sigma | 23.76 / 9.17 / 5.87 ppm/C | 10 / 10 / 5 max (project, largest and sigma pending) | bgr_montecarlo.toml, trim_mc_tc and the two after it | extracted core |
| 40 judging dies | two-insertion flow, largest / mean | 6.21 / 3.76 ppm/C | 8 / 5 max (project) | bgr_montecarlo.toml, trim2_mc_tc and trim2_mc_tc_mean | extracted core |
| 10 judging dies | two-insertion flow, insertions 1 C off, largest | 4.63 ppm/C | 8 max (project) | bgr_insertion.toml, trim2_mc_insertion_error | extracted core |
| Opposite spreads | one-insertion flow | 7.2 to 26.6 ppm/C (untrimmed 23.6 to 238.4) | 40 max (project) | bgr_spreads.toml, spread_trim_tc | schematic |
| Opposite spreads | two-insertion flow | 2.8 to 6.3 ppm/C, slope codes at their ends at the opposite limits | recorded | trim bench with both flows, outside CI | schematic |
| Lowest vg, opposite spreads | after the one-insertion flow, -40 to 105 C | 0.59 V at ss, 3.0 V, R4 high, R1 low (untrimmed 0.16 V) | 0.45 min (project) | bgr_spreads.toml, spread_trim_headroom | schematic |

## Typical curves

The curves are made by `make datasheet`. It runs `signoff sim signoff/bgr.toml` for each bench below, on the extracted core with the schematic of every other cell, and scripts/datasheet_plots.py draws them from the run folders. The figures quoted in the captions are those printed by the same runs.

![VREF against temperature](vref_temperature.png)

Figure 1. VREF against temperature from -40 to 105 C at tt, ss_cold and ff_hot, with M6 on and off. From `signoff sim signoff/bgr.toml tc_curves --corner tt,ss_cold,ff_hot` (run by `make datasheet`), extracted core. The box TC is 3.12, 8.98 and 5.92 ppm/C with M6 on and 53.4, 54.5 and 51.4 ppm/C with M6 off, at tt, ss_cold and ff_hot. M6 adds 6.39, 7.30 and 6.65 mV at 85 C.

![VREF against supply](vref_supply.png)

Figure 2. VREF against vdda from 3.0 to 3.6 V at tt, at -40, 27 and 105 C. From `signoff sim signoff/bgr.toml line --corner tt`, extracted core. The slope is 0.16, 0.23 and 0.54 mV/V.

![PSRR against frequency](psrr.png)

Figure 3. PSRR of VREF against frequency at tt, with the specification's limit from DC to 1 kHz. From `signoff sim signoff/bgr.toml drive --corner tt` (run by `make datasheet`), extracted core. The worst value from DC to 1 kHz is 70.8 dB, as the psrr row gives at tt, and the worst from 1 kHz to 10 MHz is 33.4 dB at 10 MHz.

![VREF after a 10 us supply ramp](startup.png)

Figure 4. VREF after a 10 us vdda ramp that starts at 1 us, at tt, with the 1 % band about the final value (1.2120 V) and the mark 50 us after the end of the ramp. From `signoff sim signoff/bgr.toml startup --corner tt`, extracted core. VREF stays within the band 31.9 us after the ramp.

![VREF over 30 mismatch samples](vref_mismatch.png)

Figure 5. VREF over the 30 fixed-seed mismatch samples at tt, in both chopper phases, in 2 mV bins. From `signoff sim signoff/bgr.toml mismatch --corner tt`, extracted core. The sigma is 7.97 mV in phase 0, and 2.01 mV for the mean of the two phases.

## Layout

bgr_core is drawn by a klayout.db script as one flat cell of 287.29 by 198.44 um (57,010 um2). R4's three copies fill the top of the cell as one row of 231 strips with two dummies at each end, each segment of the knee trim laid out in A B C C B A blocks so that the three copies share its centre. The fifteen knee-trim switches sit on one diffusion in an n-well on vdda under the vdda ends of R4. M1 to M3 and M6 form a middle row. The bottom row holds the input quad with its chopper switches, the 5 by 5 pnp array with Q1 in its centre, the R1 to R3 array of 34 units in a mirrored order, and the slope trim: the tap ladder in two rows of 32 elements with dummies beside R1 to R3, and the switch tree in one row a level above and below it, its root next to vref. The twelve tap lines enter on the bottom edge. `signoff run signoff/bgr_core.toml` finds zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match. The floor plan and the matching are described in the note bgr_core layout.

![bgr_core, drawn](bgr_core.png)

Figure 6. The drawn core, made by `make layout-png` from the GDS that `make layout` writes.
