# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Every figure here comes from `signoff sim` on the schematic. Until bgr_bias existed, the amplifier was fed from a development-only bias of ideal 1 uA references, and the entries on amplifier gain, headroom, sigma and the opposite spreads were measured that way. The final figures on the project's bias are those of the README and the pending list (for example 10.1 mV of sigma, and 151 ppm/C at ss, 3.0 V with R4 high and R1 low).

## Amplifier gain capped near 50 dB at ss and -40 C

The first amplifier reached only 48 dB at ss_cold, and the loop left a 1.4 to 3 mV input error that cost 14 to 30 mV of VREF. A current-injection run gave 18 MOhm at vg where the devices' own gds predicted over 200 MOhm, and KCL at the cascode drains was off by 8 to 25 nA. The cause was impact ionisation in the PMOS cascodes. The kit's model sends about 1 % of their drain current (9 nA at 1.3 V) to the body, which sat on vdda, so the cascodes' gain never acted on it. Each PMOS cascode now sits in its own n-well tied to its source, and the open-loop gain rose to 83 dB at ss_cold in the same run.

## Unit devices in triode at the cascode bias

With 0.3 V across the bias units, the W=4 L=8 PMOS and W=5 L=20 NMOS units sat below their saturation voltage (0.28 to 0.34 V at ff and 105 C), which held the amplifier to 58 to 67 dB. The bias units are now W=8 L=4 (PMOS) and W=10 L=10 (NMOS), the loads W/L = 1.6, and the NMOS cascodes W=8 L=8. The open-loop gain is 84, 85 and 80 dB at tt, ss_cold and ff_hot (development bias with ideal references).

## VREF drooping at the hot end of ss_cold

At 3.0 V, high resistors and 105 C, vg fell to 0.40 V and the amplifier left regulation, so VREF fell 6 mV above 80 C and the box TC was 42 ppm/C (212 ppm/C with the first amplifier). M1 to M3 went from W=8 L=4 to W=40 L=2, which lowers their VSG by about 0.25 V. vg now stays above 0.66 V and the TC at ss_cold is 4.3 ppm/C.

## VREF sigma above the limit

The first mismatch run gave a VREF sigma of 17.7 mV against 15 mV. Chopping each sample split it into 17.2 mV from the amplifier and 2.6 mV from the rest. Sensitivity runs showed that the folding sinks and the PMOS loads, with nearly the pair's gm, carried most of it. Each side now has four strings of two sink units (800 um2) and the loads are W=32 L=20 (640 um2), which brought the sigma to 9.3 mV.

## TC at opposite spreads of R4 and R1 (still open)

The kit's corners move res_generic_po and res_high_po together, so R4/R1 stays near nominal at every locked corner. With R1, R2 and R3 stretched alone to the opposite kit limit (R4 high and R1 low, R4/R1 up 33 %), I R4 rises about 0.3 V, M6 turns on far below its knee and over-corrects. The box TC was 100 ppm/C at tt and 165 ppm/C at ss, 3.0 V, and vg fell to 0.28 V at 105 C. With R4 low and R1 high (R4/R1 down 25 %), M6 barely conducts and the TC is the first-order curve, 55 ppm/C. At a 10 % ratio error either way the TC is 20 to 28 ppm/C. Three attempts were recorded on the development bias, none of which holds 40 ppm/C at both extremes:

- One more R2 unit (15 instead of 14) centres the first-order curve (23 ppm/C with M6 off) and brings the R4-low case to 18 ppm/C, but the nominal TC rises to 51 ppm/C and the R4-high case to 145 ppm/C.
- M6 at the minimum width with 15 R2 units gives 46 ppm/C nominal and 129 ppm/C for R4 high.
- M6 injecting at a tap two to six units above vbe, with 15 R2 units, gives 24.7 to 29 ppm/C nominal, 53 to 83 ppm/C for R4 high and 23 to 26 ppm/C for R4 low.

The knee follows VT ln 8 R4/R1 against M6's threshold, and a 30 % ratio error moves it by about 80 C, which no sizing of M6 absorbs. The design keeps 14 R2 units and M6 at W=0.5 L=20. The cure is the resistor trim on the test-access register, and the untrimmed rows stay on the pending list. With the knee trim set by its procedure the same spreads give the trimmed rows of bgr_spreads.toml (see the datasheet).

## Bias current spread of a beta multiplier

A beta multiplier with W=5 L=20 devices and K = 4 gave 0.80 to 2.23 uA a unit from ss_cold at -40 C to ff_hot at 105 C, against the 1 uA within 30 % that the bias lines need. Its current goes as 1/(mu R^2), and the high-resistance corner is also the cold ss one. The reference now holds the VGS of a W=2 L=20 NMOS across a res_high_po resistor (about 1.35 MOhm), whose VGS rises with temperature nearly as fast as R, and the spread is -22 % to +23 %.

## Bias relaxation oscillation

The first VGS/R loop oscillated after start-up. The follower-to-mirror path is positive feedback and outran the sink above the corner set by R and the capacitance on vbn. A 0.8 pF MIM on the follower's gate node and 0.8 pF from vbp to vdda make that node dominant, for 79 to 80 degrees of margin at every corner.

## Bias stuck at ss_cold

At ss_cold the bias settled with vbn at 0.64 V and no current in the cascode-bias stacks, so the loop's cascodes stayed off. The start-up now also pulls vbpc down until vbn rises.

## Mirror currents drifting in long transients

In a 1 ms transient with large steps, trapezoidal integration let the bias unit copies drift by up to 10 % and jump back at a breakpoint. The bias bench runs with Gear integration, which was clean.

## Model error from a single VBE fit

One VBE(T, I) fit with a fixed ideality missed VBE(I) - VBE(I/8) by up to 150 uV, which put the model 0.8 mV high. The model bench now fits that difference separately, with slope terms in T and ln I, to within 4 uV.

## Model offset iteration at ss_cold

Alternating between the amplifier offset and the core current did not settle at ss_cold and left a 7.4 mV error at 105 C. The model bench now measures the offset at two gate voltages and solves for current and offset together.

## First register frame lost in d_cosim

ngspice's Icarus shim sets every input to 0 before the register waits on its edges, so a reset held low from time 0 was never seen and the first frame was dropped. The co-simulation top delays every input by one 1 ns tick, so reset becomes an edge.

## Supply rejection at 3.0 V and 105 C

With psrr run at the crossings, ss at 3.0 V, 105 C and high resistors gave 54.7 dB (55.2 dB at DC) and ff at 3.0 V, 105 C and low resistors 55.6 dB. A 1 Hz AC run that split the change of VREF into its parts gave 1.73 mV/V at ss: 0.88 mV/V from the amplifier's input error, 0.46 mV/V from M3 against M1 (M3 has only 0.43 V across it there, so its output conductance differs from M1's), and 0.32 mV/V from M6, which carries the whole supply change across its channel. At 1 kHz a further part comes from vg's capacitance to vss, which the compensation capacitor to vdda does not track and which the loop corrects with its gain at 1 kHz, set by the pair's gm.

Three changes went in. M1 to M3 went from W=40 to W=120 (L=2), which raises vg from 0.66 to 0.74 V at that crossing, so the amplifier's output cascode keeps its gain. Longer sources (L=3 and L=4 at the same VSG) were tried and were worse, 52.7 to 53.7 dB, because the kit's model gives M3 more output conductance at low VDS there. M6 became two W=1 L=20 devices in series, which cut its part to 0.09 mV/V. The amplifier's tail went from two to six bias units and its folding sinks from four to eight strings a side, so the pair's gm roughly doubles while the folded current stays near 0.7 uA. Doubling the tail and the sinks together with the narrow sources lowered the DC gain and gave 54.7 dB. The crossing is now at 61.2 dB and ff at 3.0 V, 105 C and low resistors at 58.9 dB (M3 against M1 is 0.72 mV/V of its 1.08 mV/V), both on the schematic (`signoff sim signoff/bgr_crossings.toml psrr`). The locked corners went to 67.1 to 68.7 dB, the supply current at tt to 19.8 uA and the VREF sigma to 6.0 mV.

## VREF dip on entering the test mode

Entering the test mode took VREF down to 1.01 V at tt, and it stayed outside 1 % for 15 us (system bench, schematic). While off, the buffer held its local gate lines at the rails. On entry, its 24 sink gates of W=10 L=10 shared their charge with vbn, which fell from 0.91 to 0.47 V. vbpc then fell to about 0.04 V, as the bias start-up pulls it while vbn is low, and the core amplifier lost its bias for about 5 us. The buffer's gates now stay on the shared lines, and the buffer is switched off at its tail and sink sources, with an output switch inside its loop. On the extracted core VREF now dips to 1.184 V at tt and 1.172 V at ff_hot on entry and is back within 1 % after 2.6 and 3.2 us. Start-up settling rose from 21.2 to 33.6 us at ss_cold, because the buffer's gates now load the bias lines while they start.

## Pin leakage of the first source-switched buffer

With only the sources cut and the output on the pin, the clamp on the buffer's mirror gate drove 23 nA at tt into the pin through the a-side cascode, the shared sink source node and the b-side cascode. With one sink switch a side, junction leakage of the tail devices still gave 3.7 nA at ff_hot. The output switch, with the amplifier side held at vss while off, leaves 3 pA at tt.

## Buffer current lost in small source switches

Source switches of W=20 and W=10 (L=2) dropped about 10 mV, which comes straight off the VSG of the weakly inverted units. The buffer then drew 19.9 uA instead of 22.8 uA at tt, and the test-path error at ss_cold rose from 1.07 to 1.33 mV. Switches of W=150 and W=40 at L=0.5 drop about 1 mV.

## Drain-side enable switches

With the buffer's enable switches on the drain side, the tail cascodes went from saturation to triode at turn-off. The change in their gate charge moved vbpc up by 0.25 V and took VREF to 1.128 V on leaving the test mode. The switches were moved to the sources.

## VREF dip on leaving the test mode (open)

The frame that leaves the test mode clears chop together with tm. The return of the chopper to phase 0 alone took VREF to 1.154 V for 7.9 us at tt on the schematic with the first amplifier, while clearing tm alone moved it by 5 mV. vg jumps when the branch switches change over, so the cause is the overlap of chop_h and chop_hb at the branch switches in bgr_ea. With the larger tail the dip is 1.168 V at tt and 1.151 V at ff_hot, back within 1 % after 3.7 and 2.9 us (extracted core). A non-overlapping chop drive would remove it and is not built.

## First DRC run of the drawn core

KLayout's deck found the NPC of adjacent long gates 0.25 um apart (npc.2, 0.27 um), because each gate's NPC reached past its poly. It now stays 0.065 um inside each gate. The PSDM of the R1 to R3 array stopped 0.035 um short of its guard ring's (psdm.1) and now overlaps it. The li of the n-tap strip in the quad stopped 0.06 um short of the ring's li (li.3) and now overlaps it.

## pnp metal frames

Each pnp unit's met1 frame over its base and collector rings ended 0.16 um inside the kit cell, so neighbours at the 6.44 um pitch were 0.06 um apart (m1.2). The frames now run to the cell edge and merge.

## Poly resistors near their guard rings

With 0.36 um between the strips and the guard ring, as the kit's generator draws it, Magic's full rules flagged every strip (poly.9, 0.48 um from a poly resistor to diffusion). The gap is now 0.5 um.

## Latch-up distance in the input quad

The quad's 15 um fingers left the middle of each row more than 15 um from the n-tap ring (LU.3). An n-tap strip between the rows, joined to the ring, now serves both rows.

## Thick-oxide well spacing

The M6 group was first placed from an estimated width, and its n-well came 1.64 um from M3's, under Magic's 2.0 um (nwell.8). Its place is now computed from the device sizes.

## Extracted core in the model bench

On the extracted core the model bench stopped with two devices found for M3, because M1 to M3 are drawn as fingers, and Magic names either end of a channel first. The bench now merges transistors of one model on the same four nets, with the source taken as the end tied to the body, and follows M6's stack from either end. The model error at tt is 0.11 mV on the extracted core.

## Trim step read against code 0

The first trim bench read VREF with M6 off once, at code 0, and formed each trial's step against it. Each code puts other R4 units into the three copies, so their match changes and VREF with M6 off moves by up to 0.6 mV. On the first Monte Carlo sample the step fell from 4.56 mV at code -1 to 4.47 mV at code 0, and the bench stopped on the falling step. Both readings of a step are now taken at the same trial code.

## Slow temperature sweeps in the trim bench

With the kit's `set ngbehavior=hsa`, every point of a `dc temp` sweep starts its operating point afresh with gmin stepping, about 1.5 s a point on the extracted core, against 0.2 s without it. Without hsa the nominal sweep differs by under 1 uV, but on Monte Carlo samples VREF moved by up to 73 uV and the box TC by up to 0.8 ppm/C, so the bench keeps hsa, as every other bench runs with it, and takes its readings in one ngspice session a sample (pipe mode), so the circuit is read once. `.options gminsteps=0` was tried and rejected, because source stepping then lands some points on a wrong state 0.3 V away.

## Trimmed TC over the Monte Carlo above its aim (open)

The aim is every die under 10 ppm/C after trim. Three procedures at one insertion were tried on the same 40 dies (pre-trim extracted core, R4 scaled continuously in 5 % steps and interpolated):

- The m6off step at 85 C trimmed to the typical design's 4.43 mV gives 12.6 ppm/C mean and 35.7 largest, against 14.8 and 43.3 untrimmed. On the built trim this procedure gives 10.2 mean, 5.5 sigma and 25.8 largest (`make montecarlo`).
- The chopped mean of VREF at 85 C trimmed to its typical value gives 18.6 mean and 37.2 largest. VREF's level at one temperature follows the offset and the bipolars' saturation current more than the slope.
- The step target moved from 3.5 to 6.0 mV gives 12.3 to 15.7 mean, no better than 4.43 mV.

A fourth attempt went at the slope itself. Q1 and Q2 were taken to four and thirty-two units, which halves their IS and XTI mismatch, and an 8 by 8 pnp array was drawn for them. On the schematic the nominal TC at tt rose to 15.2 ppm/C (54.1 with M6 off), because at a quarter of the current density the kit's pnp loses gain to its non-ideal base current, which tilts delta VBE, and the first 18 Monte Carlo samples gave 15.0 ppm/C mean after trim. The change was not kept. It would need the PTAT gain and the knee centred again.

The best R4 for each die, found by sweeping the TC itself, gives 6.0 mean and 15.8 largest, so most of what is left is the first-order slope. Its largest part comes from the IS mismatch of Q1 against Q2, which the kit's model also applies to XTI, and no reading at one temperature sees it. A second insertion at 25 C would see it (design review TR-1). The rows trim_mc_tc, trim_mc_tc_mean and trim_mc_tc_sigma stay on the pending list with their best figures.


## Sign-off time with the trim's Monte Carlo

With the trim bench at nine corners and its 40-sample Monte Carlo, `.ci/run` took 28.7 minutes on a clean clone with the configurations run one after another, of which 14.4 went to the locked configuration and 8.5 to the Monte Carlo. Run side by side at equal priority it took 31.4 minutes, and the stock flow under the logic bench failed: its make inherited the parent make's job-server flags and lost the order of its floorplan steps. The parent's make flags are now cleared for every `signoff run`, the locked configuration runs at normal priority and the others at a lower one, since its faults run after its rows and set the total time, and the Monte Carlo leaves out the chop step, which the production-test windows take from the corner runs. `.ci/run` then took 26.7 minutes on a clean clone, with the locked configuration done after 16.5.

## R4 longer on the die than in the simulation

Each drawn R4 strip had 1.9 um of uncontacted poly between its single row of two contacts and the resistor marker at each end, as the kit's own PCell draws it. The kit's res_generic_po model holds the body under the marker only, and capacitance-only extraction changes no DC figure, so the heads and contacts were simulated nowhere. With the unit's r raised by the head's poly alone (183 Ohm) the box TC at tt rose from 5.4 to 7.2 ppm/C, and with the contacts too (335 Ohm, 6.5 % of R4) to 13.3 ppm/C (schematic, `scripts` runs outside CI). The heads now carry two rows of two contacts, the inner row 0.1 um from the marker, which the kit's KLayout deck and Magic's rules both accept. What Magic's resistance extraction of the drawing still adds, 139 Ohm a unit with the links (2.5 % of R4), is carried as the kit model's own r on each unit of the schematic and of the simulated extraction (scripts/core_extraction.py), and R4 was re-centred at code 0 to 104.85 um a unit. The nominal TC is back to 5.3 ppm/C at tt.

## Loop without gain at code 0

At ss, 3.0 V and 105 C with R4 high and R1 low, I R4 reached 1.74 V, vg fell to 0.30 V, into the folded cascode's floor, and the DC loop gain was 5 dB. The locked corners passed only because the phase margin needs no more than a gain above 1. The DC loop gain at the ss, 3.0 V, 105 C crossing with high resistors was 59.7 dB, under the 60 dB row that now stands beside every phase margin. Two fixes were tried:

- A shorter R4 at code 0 with a wider M6 and a new R2 to R3 split. Raising vg at the spread to 0.45 V needed R4 about 10 % shorter, and the best knee at tt was then 11 to 13 ppm/C, against 5.3 (W and split swept over 2 to 6 and 14 to 23 units). Not kept.
- An NMOS follower between the folded cascode's output and vg, its body on its source, so that the cascode works about 0.8 V above vg. The DC loop gain is 65.5 dB at the spread and 71 dB at the crossing, and the folded cascode's output stays above 0.98 V there. Kept.

At the spread, vg still sits at 0.27 V and M3 is left with about 34 mV across it (the spread run of `signoff run signoff/bgr_spreads.toml` on that design), so the output branch leaves saturation: the loop stays closed, but VREF loses its supply rejection there (13 dB) and the untrimmed TC stays far off. Those rows stay on the pending list.

## Start-up overshoot through the follower

With the start-up pull-down moved onto the folded cascode's output, vg followed it to vss and VREF rose to 1.53 V at tt and 1.57 V at ff_hot for about 10 us after the supply ramp. The pull-down stays on vg, where the follower's sink holds it at one threshold, and the overshoot is 1.34 to 1.35 V as before, with settling of 37 us at most.

## Amplifier offset in the model bench behind the follower

The model bench held vg and found the amplifier's offset where the current into vg crossed zero. Behind the follower that current is a step a few microvolts wide, so the balance between sweep points of 4 mV was meaningless and some sweeps showed a second crossing. The bench now makes the folded cascode's output a port of a copy of bgr_ea, holds it at vg plus the follower's shift, which its first pass measures at each temperature, and reads vg at the balance.

## False operating points with KLU

KLU in every run cut the CPU time of a temperature sweep by about 30 % with the same VREF to 1 nV. In the model bench's open amplifier, though, 75 of 192 sweeps held points with the load gates at -0.02 V and KCL broken by microamperes, which the default solver never gave on the same deck. KLU was dropped.

## Operating points that need true gmin stepping

Every operating point of bgr_analog, each point of a temperature sweep too, costs about 1,600 Newton iterations (1.8 s of CPU on the extracted core at tt, against 0.8 s to read the kit). Runs of the tc deck at tt by hand, outside CI, showed why:

- Dynamic gmin stepping lowers the diagonal gmin from 1e-3 S and stalls at 2.82e-8 S, where the solution branch that it follows ends: with 35 MOhm on every node the loaded core sits at VREF 1.0 V, and a little below that gmin it falls to the state with no current. About half of the iterations go there before true gmin stepping, which steps the devices' own gmin, finds the operating point.
- `.options gminsteps=3`, 5 or 10 (plain gmin stepping) fails on most sweep points and source stepping then lands on a wrong state 0.4 V away. A plain Newton step from the previous sweep point converges only until the first point that fails (-18 C going down, 57 C going up from 27 C); after that true gmin stepping is needed at every point. With `gminsteps=0` the fall-back transient operating point gives VREF wrong by up to 15 mV. None of these was kept.
- `.nodeset` on the 33 nets of bgr_analog makes a single operating point converge in 40 iterations, but at the default reltol of 1e-3 its VREF was up to 0.4 mV off at 7 of 30 temperatures, and it does not help the sweep points after the first.
- The nodes that float in normal mode (the bias start-up stack su2 to su5, the test buffer's tail stack t1 to t20, the test bus tap at vdda/2) are not the cause: a 100 MOhm park on tap changed neither the path nor the count.

The CPU time of CI is therefore kept down by the number of operating points that each row needs, not by the solver.

## Slope read at the wrong knee code

The two-insertion procedure was first planned to read the first-order slope at knee code 0 and to set the knee afterwards. Each knee code puts other R4 units into the three copies, which changes their match and so the PTAT gain: on three mismatch dies, knee code -7 against code 0 moved VREF(85 C) - VREF(25 C) by up to 4.7 slope codes (about 3.3 ppm/C of tilt left after trim). The procedure now takes the hot insertion first, sets the knee there, and reads the slope at that knee code at both insertions.

## Operating points from a nodeset landing on wrong states

The trim bench's sweeps were first solved from a nodeset of a gmin-stepped point at reltol 1e-6 and vntol 1e-9. On Monte Carlo dies plain Newton failed at scattered temperatures (99, 105 and 106 C on one die, while 101 and 110 C took eleven iterations), and ngspice's own fallback at that tolerance then landed on the state with no current (VREF 0.10 to 0.15 V) or on a state 80 mV off, which plain Newton then kept for the next point of the same session. At reltol 1e-5 and vntol 1e-8 every point of the same sweeps converges from the nodeset, and the sweep agrees with gmin stepping at every point to 0.73 uV. The solver (scripts/solver.py) also accepts a point only when plain Newton reached it within 100 iterations, closes a session after any fallback, solves a sweep again with gmin stepping when its second difference jumps by more than 2 mV, and never shares a nodeset between chopper phases or insertion temperatures in test mode, where plain Newton does not converge across them. A nodeset of the top-level nets alone did not help.

## Memory of the trim bench

The first solver kept one ngspice session for each nodeset open for the whole die. Each holds the whole circuit, about 0.5 GB on the extracted core, so nine sessions a die and eight dies side by side filled the 24 GB of the build machine, and the kernel ended a loop run of the crossing configuration. Only one nodeset session now runs at a time beside the gmin-stepping one.

## Model row blind to a swapped m6off shifter

Once the model bench measured R2 and its step at the macro's pins, the planted fault that swaps the m6off shifter's outputs reached both sides of the model row: the model's parameters came from the same faulty macro, and the model matched the transistors to 1.4 mV with M6 off in normal mode. The figure that sees the fault, the model against the transistors with M6 off (17 mV under the fault, 0.1 to 0.2 mV without), now has its own row, model_m6off, at the specification's model limit, and the fault is aimed at it.

## Drawing the slope trim

- The slot count of a res_high_po head came out as zero at w = 0.69. The kit PCell's rule (one slot at 0.69, three at 2) replaced the formula.
- Magic extracts the 0.69 um ladder strips as sky130_fd_pr__res_high_po_0p69 with their length only. LVS matches it, and the kit's combined models define that subcircuit as res_high_po with w = 0.69, so the extracted core and the schematic give the same VREF (1.2120 V at tt).
- A met1 feed into the tree's root ran 0.135 um from a via pad (m1.2) and was raised to the row's edge. The vref channel track was a bare via pad under met3's minimum area (met3.6) and now runs 1 um. Two thick-oxide markers left the ladder's tap ring outside the marker, which Magic read as touching low- and medium-voltage taps, so one marker now covers the ring.
- That marker first ended on the ring's outer edge, so the tap ring had no enclosure where the kit asks for 0.18 um of thick-oxide marker around diff and tap (hvdifftap.22). The sign-off's DRC did not report it. The marker now reaches 0.18 um past the ring on every side, and the extracted netlist is unchanged.

## Model and system benches after the slope trim

The model bench found M3 by its drain on vref and R2 as the chain from vref to vptat. vref is now the root of the tap tree, which carries no current, and M3 drains into the string's top, so the bench found neither. M3 is now told by its source, which drives M6's gate, and R2 and its step are measured at the macro's pins. The system bench's hand-copied model step of the knee code (3.08 mV at tt) no longer matched the circuit (4.68 mV) once the R4 units were lengthened, and both steps are now printed by the model bench and copied from it. The first linearity check of the slope frames measured code -22 against a line through code 0, so any error of that one reading moved the result; it now uses only the differences between codes +31, -32 and -22.

## Sign-off time with the slope trim

The tap tree and six more shifters made every operating point of bgr_analog dearer, from about 1.8 to 3.4 s of gmin stepping on the extracted core, and the first clean run of `.ci/run` with both trim flows in the Monte Carlo took 177.7 CPU-minutes, against 150, with one crossing run ended by the kernel for memory. The tc, trim and model benches now solve their temperature points from nodesets of gmin-stepped points (scripts/solver.py; the model bench went from 528 to 147 CPU-seconds at tt), the trim and tc benches solve only the points of a 10 C grid and the 5 C neighbours of the extremes that their figures read (the same figures as the full grid on every die compared), the two planted faults that cross trim lines rerun the short codes bench instead of the system bench, the spread configuration runs the one-insertion flow alone, and each sign-off run gets a share of the cores with one ngspice process a bench. `.ci/run` on a clean clone with an empty HOME then took 144.1 CPU-minutes (user) and 22 minutes on eight cores.


## Bias start-up held off by a charged vbn

The bias start-up sensed vbn alone: while vbn was low, the long pull-up held y high, and xsk, gated by vbn, pulled y down once the bias ran. After vdda fell to 0 V for 5 to 100 us, vbnc had turned off xnc3 and left vbn isolated with several picofarads of sink gates, at 0.78 V (tt) to 0.89 V (ss_cold). When vdda returned, xcp carried vbp up with it, so the bias carried nothing, but xsk held y near vss. In the restart bench, which then started each case from the operating point, VREF stayed near 0.7 V for the whole 80 us record after the ramp at tt and ss_cold, after 5 and 20 us off at ff_hot and at every crossing, and after a 20 us dip to 0.3 V at tt and ss_cold (extracted core, `signoff sim`). The startup bench ramps from discharged nodes only, so it never saw the fault.

Three cuts failed before the one that went in.

- An uncascoded half-unit copy of the bias current into a diode, gating xsk alone, released the start-up as soon as vbp fell and before vbn rose. At tt the bias latched with b at vdda, vbp near vss and vbpc high, which turns every PMOS cascode off.
- The same copy through a cascode on vbpc left the start-up hunting about vbpc of 1.9 V at ss_cold while vbn charged slowly, and VREF was still 0.4 V 120 us after the fresh ramp.
- xsk, gated by the cascoded copy's diode, in series with xskn on vbn passed every start-up and restart case, but the plain DC sweep of the tc_curves bench (`make datasheet`) did not converge at ss_cold: its first point at -40 C failed true gmin and source stepping under the configurations' cap of 20 iterations a step, and the sweep went on from that state with VREF between 0.1 and 1.6 V. The cap stopped it at 20, 25 and 30 iterations, and at 10, 15, 40 and 50 it converged, so the homotopy sat on an edge. The same sweep of the old start-up converged at every cap from 10 to 50 at the locked corners and crossings. With the pull-up's gates on vss instead of vbn, every one of those 42 cases converges again.

The start-up that went in is the third cut with the pull-up's gates on vss, which raises its running current to 0.22 to 0.30 uA, from 0.06 to 0.16 uA. In the restart bench, which now runs its cases one after the other after a fresh start, VREF settles within 14.7 to 16.7 us at the locked corners, 10.1 to 21.6 us at the crossings and 20.5 us at ss, 3.6 V and 105 C. Outside CI, on the same cells, the opposite spreads gave 12.3 to 18.1 us (schematic) and 30 mismatch samples at tt 18.5 us at most. With each case started from the operating point, as the bench first ran them, a 5 ns time step moved the 20 us outage and the 0.3 V dip by 0.32 us at most at the three corners, and a 1 ms outage and 20 us dips to 1.0 and 1.5 V settled within 22.9 us. The fresh ramp settles in 28.7 to 38.3 us (37.8 before), the sense branch and the stronger pull-up add 0.7 uA of supply current at tt, and a double-injection probe at xm2's gate gave the bias loop 82.6 to 84.5 degrees of phase margin at the three corners, as before the change. PSRR near 126 kHz rose from 32 to 34 dB to 37 to 38 dB (drive bench), so the old start-up had carried part of the supply into VREF there.

The four new devices shift every later mismatch draw of ngspice, so each fixed seed now draws another die: with four unconnected devices in their place the 30 mismatch samples at tt gave the same 7.97 mV of VREF sigma as the new start-up, against 6.77 mV before. The Monte Carlo figures are those of the new draws. Those dies are dearer to solve: four judging dies took 374 CPU-seconds with the old start-up and the old draws, 445 with the old start-up and the new draws and 463 with the new start-up, and with the restart bench the first clean `.ci/run` took 159.3 CPU-minutes (user), against 150. The solver now keeps its gmin-stepping session open beside its one nodeset session, as the note on the trim bench's memory describes, instead of reading the circuit again at each switch between them, and the same four dies took 406 CPU-seconds with the same figures to the last digit. The next clean run still took 161.8 CPU-minutes, so the solver's sessions now factor with KLU, about twice as fast as Sparse 1.3 on this matrix, with the same figures on every judging die to 1e-4 ppm/C and on every other bench of the solver to the last digit, and the restart bench runs its cases in one record after a fresh start, which saves four gmin-stepped operating points a run.
