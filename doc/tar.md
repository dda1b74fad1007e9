# Test-access register

The test-access register (bgr_tar) is a 16-bit shift register with a 16-bit shadow register, written in SystemVerilog for sky130_fd_sc_hd and powered from vccd. The shift register takes serial data from the tester. The shadow register holds the word that sets the test mode, the knee trim and the slope trim, and its outputs reach the analog blocks through seventeen bgr_ls level shifters.

## Ports

| Port | Direction | Function |
|---|---|---|
| sclk | input | shift clock, rising edge active |
| sdi | input | serial data in |
| sen | input | shift enable |
| rst_n | input | asynchronous reset, active low |
| sdo | output | bit 15 of the shift register |
| tm | output | test mode |
| sel_vref, sel_vbe, sel_vptat | output | one-hot select of the tapped node |
| m6off | output | correction current off |
| chop | output | chopper phase |
| trim[4:0] | output | knee trim code, two's complement |
| slope[5:0] | output | slope trim code, two's complement |

## Register

| Bits | Field | Meaning |
|---|---|---|
| 0 | tm | test mode, powers bgr_buf and enables bgr_mux |
| 2:1 | sel | 00 vref, 01 vbe, 10 vptat, 11 vref |
| 3 | m6off | correction current off |
| 4 | chop | chopper phase |
| 7:5 | slope[2:0] | slope trim code, low bits |
| 12:8 | trim | knee trim code, -16 to +15 units of R4 |
| 15:13 | slope[5:3] | slope trim code, high bits, bit 15 the sign |

The outputs are decoded from the shadow register. While tm is 0 the test outputs are at their normal level (sel_vref, sel_vbe, sel_vptat, m6off and chop all 0), whatever the other bits hold. While tm is 1 exactly one of the three selects is high.

The trim outputs carry bits 12:8 as they are, in normal mode and in test mode alike, since the code must hold after the test. Bit 12 is the sign. Each step of the code adds one unit of 111.68 um of res_generic_po and its contacted heads to every copy of R4, whose 62 units at code 0 move to 46 at -16 and 77 at +15. A positive code raises I R4, so M6 turns on at a lower temperature. The trim is set once, as the procedure of the resistor trim note (Resistor trim, Procedure) describes, and the system writes the same code after every power-up, in a frame with tm at 0.

The slope outputs carry bits 15:13 and 7:5 as slope[5:3] and slope[2:0], in either mode like the knee code. The code c selects tap c + 32 of the 64 on R2's ladder, so code 0 is the middle tap, -32 the lowest and +31 the highest. Each step moves VREF - VPTAT by about 0.10 %, which is 0.26 mV of VREF at 27 C. A positive code raises the PTAT share of VREF and so tilts its curve upwards with temperature. The tree of tap switches reads c + 32, so bgr_analog crosses the two lines of the sign bit at the core. The word for a slope code c (c + 64 when negative) carries c & 7 in bits 7:5 and c >> 3 in bits 15:13. For example, code +31 is 0x60e0, -32 is 0x8000 and -22 is 0xa040.

## Frames

A frame is written MSB first, so bit 15 is shifted in first and bit 0 last.

- While sen is high, each rising sclk shifts sdi into bit 0 and counts the bit. sdo shows bit 15 of the shift register.
- A rising sclk with sen low ends the frame. It copies the shift register into the shadow register only if exactly 16 bits were shifted since the previous frame end (or reset), and it clears the count.
- The count saturates above 16, so a long frame never wraps back to a valid length.

Only the frame-end clock clears the count. Lowering sen without a clock does not, so one frame-end clock is needed before every new frame, including after an aborted one. Two examples follow from this rule:

- 5 bits, sen lowered with no clock, then a full 16-bit frame: 21 bits are counted and the frame is dropped.
- 8 bits, an unclocked sen pulse, then 8 more bits and a frame end: 16 bits are counted and the word is loaded.

A tester should therefore give one sclk with sen low before the first frame of a test, which costs nothing and recovers from any earlier abort.

## Reset

rst_n clears the shift register, the shadow register and the count at once, without a clock, so the outputs return to normal mode and both trims to code 0. The flip-flops come back from a supply dip in a random state. The system's power-on and brown-out reset must therefore hold rst_n low whenever vccd is below 1.62 V. The level shifters give their normal-mode level while vccd is absent, which is also code 0.

## Behavioural view

model/bgr_macro.sv is the pin-level view of the macro that a user simulates. It holds bgr_tar, the glue from the decoded lines to the model's inputs, and bgr_model, which takes its parameters from the package bgr_params. The glue forms the model's select code as {sel_vptat, sel_vbe}, so sel_vbe gives code 01 (VBE), sel_vptat code 10 (VPTAT), and sel_vref or no select gives code 00 (VREF). tm, m6off, chop and both codes go to the model as they are. The model reads the codes in two's complement. It adds one R4 unit a knee step to R4 at code 0, and one tap step a slope step to R2 at code 0, so its VREF moves linearly with the slope code.

| Port | Direction | Type | Function |
|---|---|---|---|
| vdda | input | real | analog supply, V |
| temp_c | input | real | die temperature, C |
| sclk, sdi, sen, rst_n | input | logic | test access, as on the register |
| vref | output | real | reference, V |
| test | output | real | test pin, V, 0 while not driven |
| test_driven | output | logic | 1 while the test buffer drives the pin |
| sdo | output | logic | serial data out |

## Verification

The Icarus testbench (tests/tar/tb_bgr_tar.sv) drives the macro view through directed cases and a seeded random sequence, and compares it with a reference model of the register. At every check it also compares the pins with a second bgr_model driven straight from the reference register:

- test_driven is 1 exactly while the reference register holds tm.
- In test mode the test pin carries the model's VBE, VPTAT or VREF, as the reference register selects.
- VREF differs from that of a model in normal mode at both codes 0 by the model's step for the reference register's m6off, chop, knee code and slope code. The m6off and chop steps are zero while tm is 0, and both codes act in either mode.

The bench runs at 3.3 V and 85 C, with the parameter package tests/cases/bgr_params_offset.sv. It holds the values that the model bench fitted at the typical corner on the schematic, rounded, with 0.2 mV of amplifier offset added that the chopper reverses. The typical corner alone has no mismatch, and so no chop step. With this package the model gives an m6off step of -6.19 mV and a chop step of +4.12 mV at 85 C, knee code +15 raises VREF by 11.53 mV there and slope code +31 by 9.53 mV. A swapped select or a swapped m6off and chop line therefore moves the test pin or VREF by millivolts, and the bench counts a failure if either step falls under 1 mV, the two lie within 1 mV of each other, or knee code +15 or slope code +31 raises VREF by less than 1 mV. Every code gives its own VREF in the model (a slope step is 0.3 mV), so a swapped or lost bit of either code between the register and the model shows at the next check.

The bench prints two figures: failures, the number of mismatches against the reference models and the expected outputs, and unknown_outputs, the number of X or Z output bits (the register's decoded lines, the five trim bits, the six slope bits, sdo and test_driven) and NaN pin voltages seen after a reset. `scripts/tar_bench.sh` builds it from source under build/tar and prints both figures, and it fails with no figure if Icarus is missing or the bench does not finish. The scripts that compute figures or write stimulus have their own tests (`python3 -m unittest tests.test_tar_flow tests.test_tar_frames`). `signoff sim signoff/bgr.toml tar --corner tt` printed failures = 0 and unknown_outputs = 0 from the RTL and the model with the slope code, in about 1 s of wall time.

The planted fault tests/faults/macro_select_swapped.patch swaps sel_vbe and sel_vptat in the view's glue. With it applied to a copy of the project, `scripts/tar_bench.sh` printed failures = 5669 with both codes in the bench, and tests/faults/tar_long_frame.patch, which loads long frames, gave 58182.

| Case | Expected |
|---|---|
| every sel value, m6off, chop, all bits set | decoded as in the register table |
| tm 0 with other bits set | every output normal |
| frames of 15, 17, 32, 48, 272 and 300 bits | dropped |
| 5 bits, abort with no clock, 16 bits | dropped |
| 5 bits, abort, frame-end clock, 16 bits | loaded |
| 8 bits, unclocked sen pulse, 8 bits | loaded |
| 32-bit pattern on sdi | appears on sdo 15 clocks later |
| reset in mid-frame and while clocked | everything cleared, no unknown output |
| a one walked through bits 12:8, with tm 0 and with a test-mode word | only its own trim bit high, VREF moved, test outputs as decoded |
| code +15 and code -16 in normal mode | trim outputs carry the code, test outputs normal |
| a one walked through bits 7:5 and 15:13, with tm 0 and with a test-mode word | only its own slope bit high, VREF moved, test outputs as decoded, sdo high for bit 15 |
| slope codes +31, -32 and -22 in normal mode, then 0 | slope outputs carry the code, test outputs normal, VREF back at its code-0 value |
| reset after trim 11111 and slope 111111 | both codes 0, VREF at its code-0 value |
| every check | test pin and VREF as the model gives them |

## Implementation

The register goes through the stock OpenROAD-flow-scripts flow for sky130hd (flow/tar), run by `scripts/tar_flow.py` in build/tar_flow/orfs. The clock is a 20 MHz sclk with 30 % of the period given to the tester on every input and output, and a 5 % early and late derate on cells and nets. The flow repairs and times two corners:

| Corner | Library | Reason |
|---|---|---|
| slow | ss, -40 C, 1.60 V | slower than ss at 100 C in the kit's tables at this supply |
| fast | ff, -40 C, 1.95 V | the kit's fastest library, which sets hold |

The kit has no library at the 1.62 V and 1.98 V ends of vccd. Every shadow bit now drives an output, so the routed block holds 37 flip-flops (16 shift, 16 shadow and 5 count). The script prints the worst setup and hold slack over both corners, from the routed layout with extracted parasitics, and the detailed-routing DRC and antenna violations. It fails with no figure if a tool or report is missing, a report line cannot be read, check_setup finds an unconstrained path, or the final SDC has lost the derate.

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns | 29.49 | at least 0 |
| hold_slack_ns | 0.103 | at least 0 |
| route_violations | 0 | 0 |

These figures come from one `signoff sim signoff/bgr.toml tar_flow --corner tt` run on the routed layout with the slope outputs, which took 55 s of wall time. The hold slack is the flow's repair margin (0.1 ns), reached with delay buffers on the inputs, because the tester's inputs may change right at the sclk edge.

## Co-simulation in ngspice

The system benches run the RTL itself inside ngspice. The XSPICE model d_cosim loads an Icarus image of the register through ngspice's ivlng library (ivlng.so and ivlng.vpi in /usr/local/lib/ngspice), and bridges carry the signals between the analog and digital sides. benches/lib/tar.sp contains two subcircuits:

| Subcircuit | Ports | Contents |
|---|---|---|
| tar_cosim | vccd vss sclk sdi sen rst_n sdo tm sel_vref sel_vbe sel_vptat m6off chop trim0 ... trim4 slope0 ... slope5 | input bridges, the register in d_cosim, output bridges |
| ctrl_drive | vccd vss a1 ... a17 y1 ... y17 | seventeen sky130_fd_sc_hd__buf_2 from the PDK, yN follows aN |

The co-simulation top gives the knee code as five scalar outputs, trim0 for bit 8 of the register up to trim4 for bit 12, and the slope code as six, slope0 to slope5, since each bridge entry carries one bit. On ctrl_drive, a1 to a6 take the test lines, a7 to a11 the trim bits 0 to 4 and a12 to a17 the slope bits 0 to 5.

A bench connects them as follows, with one bgr_ls on each yN:

```
.include $ROOT/benches/lib/tar.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xtar vccd vss sclk sdi sen rst_n sdo tm sel_vref sel_vbe sel_vptat m6off chop trim0 trim1 trim2 trim3 trim4
+ slope0 slope1 slope2 slope3 slope4 slope5 tar_cosim
xdrive vccd vss tm sel_vref sel_vbe sel_vptat m6off chop trim0 trim1 trim2 trim3 trim4
+ slope0 slope1 slope2 slope3 slope4 slope5
+ tm_in sel_vref_in sel_vbe_in sel_vptat_in m6off_in chop_in trim0_in trim1_in trim2_in trim3_in trim4_in
+ slope0_in slope1_in slope2_in slope3_in slope4_in slope5_in ctrl_drive
```

The following is needed to run it:

- `make -f mk/cosim.mk cosim` (or the same target through an include of mk/cosim.mk) must run first. It writes build/cosim/bgr_tar.vvp from rtl/bgr_tar.sv and benches/lib/bgr_tar_cosim.sv. signoff stops a bench whose image is missing with "sim_args: there is no file".
- The deck is run by signoff, which replaces $ROOT with the project root and copies the image into the run folder. A deck run by hand needs $ROOT replaced by the project path.
- The parameter vccd must be defined, which every corner does.
- signoff supplies the kit's buffer netlists itself and drops the included copy.

The input bridges switch at vccd/2 with no band between 0 and 1, because an unknown state on sclk would count as a second rising edge in Verilog. The output bridges swing from vss to the corner's vccd parameter with 1 ns edges, since an XSPICE bridge cannot follow a node. The kit buffers behind them then swing with the real vccd node. Before any edge the outputs read 0, and an unknown output would read vccd/2.

Note that the ivlng shim drives every input to 0 before the register waits on its edges. A reset held low from time 0 was therefore missed, and the first frame after power-up was dropped because the count was unknown. The co-simulation top (bgr_tar_cosim) delays every input by one tick (1 ns) to turn that reset into an edge. rst_n must be low at time 0 or pulsed low before the first frame, which the power-on reset provides.

### Frames as PWL sources

`scripts/tar_frames.py` writes the PWL sources for sclk, sdi, sen and rst_n from a list of events, each behind a 1 kOhm source resistor with 1 ns edges and levels of 0 and {vccd}. An event is START:WORD[:BITS] for a frame (16 bits unless given) or START:reset for a two-period reset pulse. rst_n is low from time 0 until --reset (1 us by default). Every bit takes one sclk period (100 ns by default). sdi and sen move at the start of the period and sclk rises in its middle, so data is stable for half a period on either side of the edge. The frame-end clock follows the last bit with sen low. The parameter tar_frames_end gives the time when the last event is over. For example, `scripts/tar_frames.py --output FILE 2u:0x0013 5u:0x000d:15 8u:0xab4d` wrote benches/lib/tar_demo_frames.sp. The first line of each generated file gives the command that wrote it, and a unit test checks that the committed frames of the demonstration and of the system bench are what that command writes.

### Demonstration

benches/tar_demo.sp writes three frames through these sources into tar_cosim and reads the decoded outputs and the bits of both codes at the kit buffers (5 fF each) and sdo (1 pF). It counts every output that is not within 10 % of its rail at four points:

| Point | Time | Expected |
|---|---|---|
| after reset | 1.5 us | every output low |
| after 0x0013 | 4.5 us | tm, sel_vbe and chop high, sdo and the code bits low |
| after a 15-bit 0x000d | 7.5 us | unchanged (frame dropped), sdo high |
| after 0xab4d | 10.4 us | tm, sel_vptat, m6off and sdo high, trim bits 0, 1 and 3 high (code +11), slope bits 1, 3 and 5 high (code -22) |

Its own [[bench]] entry has no row. `signoff sim signoff/bgr.toml tar_demo --corner CORNER` printed tar_demo_failures = 0 at tt with the slope bits, in about 5 s of wall time. These are transistor-level buffers around the RTL in d_cosim, not the level shifters.

### Trims through the whole circuit

The system bench (benches/system.sp) carries the five trim bits and the six slope bits through ctrl_drive to bgr_analog. After the test modes and the return to normal mode, it writes each of three knee codes with tm at 0 and then code 0 again, one frame every 40 us: 0x0f00 (code +15) at 342 us, 0x1000 (code -16) at 422 us and 0x1f00 (code -1) at 502 us, each followed by 0x0000 40 us later. Three slope codes follow in the same way, one frame every 15 us: 0x60e0 (code +31) at 582 us, 0x8000 (code -32) at 612 us and 0xa040 (code -22) at 642 us, each followed by 0x0000. The record ends at 670 us. VREF is read over the last 2 us of each window.

The bench's figures script counts a failure in any of these cases:

- The step of knee code +15 from code 0 just before differs from the model's step by more than 0.5 mV plus 15 % of the model's step.
- The step of a slope code from code 0 before the slope codes differs from the model's by more than 0.05 mV plus 2 % of the model's step.
- The step of slope code -22 lies more than 0.4 codes off the line through the steps of codes +31 and -32. This uses the differences between the codes alone, so the reading at code 0 drops out.
- VREF at code 0 after any of the six codes differs from its value before by 0.2 mV or more.

Knee code -1 sets all five lines high and code -16 the sign alone, and slope code +31 sets all lines but the sign and -32 the sign alone. Code -22 (101010) differs from both of its neighbours in every bit, so two crossed slope bits move it by at least one code (0.2 to 0.33 mV over the corners), which both of its checks see. The seventeen shifted lines are checked at their levels in every window. Every window must also hold VREF within 1 % and within 0.1 mV of its end level for its last 5 us.

The model's steps are those of bgr_model at the corner's temperature and supply, with the parameters that the model bench fitted on the same netlist. The model bench prints them (trim_step_mv and slope_step_mv), and the figures script holds them as constants, so they must be copied again whenever the core or the model bench changes. At -40 C the knee lies far above the die, so no knee code moves VREF by more than a fraction of a millivolt there, and the check at ss_cold only holds that the code leaves VREF in place. The model's slope step is linear in the code and met the circuit within 10 uV at each corner.

The knee's tolerance follows from the model against the transistors at codes +15 and -16 over -40 to 105 C on the schematic. These sweeps are the tc deck of each corner's model-bench run with trimcode set by alterparam, run by hand in ngspice, and are not a configured bench. They were run on the core before the amplifier's output follower was added and have not been repeated since:

| Corner | Model minus transistors, code +15 | Code -16 | Transistor step at -40 C, code +15 / -16 |
|---|---|---|---|
| tt | -0.18 to +1.34 mV | +0.29 to +0.39 mV | +0.17 / -0.30 mV |
| ss_cold (3.0 V) | -0.28 to +1.51 mV up to 85 C, +5.5 mV at 105 C | +0.46 to +0.69 mV | +0.26 / -0.48 mV |
| ff_hot | -0.17 to +1.19 mV | +0.28 to +0.38 mV | +0.18 / -0.30 mV |

R4 also degenerates M1 to M3, so the code moves VREF by 0.2 to 0.5 mV where M6 carries nothing, and the model leaves this out. The model counts the switches at code 0 only, which puts R4 0.34 % high at code +15 and its hottest step about 0.25 mV high. Its knee reads the hottest steps up to 13 % high. The absolute part of the tolerance covers the first, and the relative part the other two, while a step of half or twice the model's fails at tt and ff_hot. At ss, 3.0 V and code +15, I R4 reaches 1.6 V at 105 C, vg falls to 0.41 V and M3 keeps 0.10 V across it, so above 85 C the transistors fall away from the model there.

The system bench, run as `signoff sim signoff/bgr.toml system --corner CORNER --schematic` at each corner, printed failures = 0 at each. These runs use the schematic of bgr_core, since its drawing does not carry the slope trim yet, and took about 2 minutes each.

| Corner | Code +15, model | Code +15, circuit | Code -16 | Code -1 | Back at code 0, worst of six | Lowest / highest VREF after +15, after its code 0 | Within 1 % / 0.1 mV, worst knee frame |
|---|---|---|---|---|---|---|---|
| tt | +4.564 mV | +4.676 mV | -1.062 mV | -0.154 mV | +0.029 mV | 1.160 / 1.218 V, 1.211 / 1.273 V | 5.55 / 13.75 us |
| ss_cold | +0.045 mV | +0.310 mV | -0.438 mV | -0.000 mV | +0.027 mV | 1.173 / 1.218 V, 1.209 / 1.257 V | 5.45 / 14.45 us |
| ff_hot | +13.430 mV | +11.911 mV | -8.023 mV | -0.784 mV | +0.026 mV | 1.147 / 1.224 V, 1.212 / 1.296 V | 5.65 / 13.15 us |

| Corner | Slope +31, model / circuit | Slope -32, model / circuit | Slope -22, model / circuit | Lowest / highest VREF, worst slope frame | Within 0.1 mV, worst slope frame |
|---|---|---|---|---|---|
| tt | +8.003 / +8.004 mV | -8.261 / -8.257 mV | -5.679 / -5.677 mV | 1.2038 / 1.2203 V | 4.65 us |
| ss_cold | +6.205 / +6.205 mV | -6.405 / -6.401 mV | -4.403 / -4.401 mV | 1.2063 / 1.2191 V | 4.95 us |
| ff_hot | +10.114 / +10.115 mV | -10.440 / -10.434 mV | -7.177 / -7.175 mV | 1.2017 / 1.2225 V | 4.25 us |

A slope frame gives no kick that the 1 % band sees. VREF moves to its new level with the time constant of its own output impedance and the 5 pF on it (about 1 us), and the bench put it within 0.1 mV 4.95 us after the frame at most (ss_cold). That time comes from the bench's maximum time step of 0.5 us against the window's end level, so it can read short by a few microseconds.

The planted fault tests/faults/slope_lines_swapped.patch crosses the shifter inputs of slope bits 1 and 2 inside bgr_analog. With it applied to a copy of the project, the bench printed failures = 6 at tt: the four lines of bits 1 and 2 in the window of code -22, which read as -20, and both of its VREF checks (0.52 mV from the model and 2 codes off the line).

Switching the knee's segment switches kicks VREF by up to 90 mV down (code 0 after code -16 at ff_hot) and 96 mV up (code -16 at ff_hot) for about 5 us, which a system must wait out after it writes the code. The bench put VREF within 0.1 mV of its level 14.5 us after a knee frame at most, on the same step and reference.
