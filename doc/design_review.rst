Design review
=============

The findings below come from two readings of the plan against the specification, both made before the circuits were designed, from a reading of the first circuit (CR rows), made before the core was drawn, from a reading of the trim plan (TR rows), made before the trim was finished, from a reading of the landed macro against the die as drawn (DD rows), whose fixes changed the amplifier's output stage, and a second reading of that change (ER rows). The plan of the slope trim and its two-insertion flow was read against the specification by a reviewer with no part in it before it was built (TP rows), the one-insertion flow's figures were read against the dies that set its constants (ST rows), the landed macro's start-up was read against outages of vdda (PO rows), and the datasheet's settling times against the system bench's time step (DS rows). Each finding held for the plan. The table gives the failing case, its severity, the fix that went into the design (or the reason there is none) and the test or run that covers it. Runs named here are ``signoff run`` on ``signoff/bgr.toml`` (locked corners), ``signoff/bgr_crossings.toml`` (crossings), ``signoff/bgr_spreads.toml`` (opposite resistor spreads, schematic) and ``signoff/bgr_core.toml`` (the drawn core). The first two simulate the extracted core and the schematic of every other cell.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - serious
     - Core cascodes biased from vbpc get at most 0.3 V of VSG under the R4 drop, so the core carries nothing.
     - M1 to M3 have no cascode. R4 raises their output resistance. vbpc is not a core port.
     - tc, system and startup benches at every corner; crossing runs
   * - DR-2
     - serious
     - Inside the loop R4 cancels, and with the compensation capacitor to vss PSRR at 1 kHz is 35 to 38 dB.
     - MIM from vg to vdda, amplifier gain of 80 dB or more (80 to 85 dB open loop over the corners).
     - psrr bench, 0.1 Hz to 1 kHz, worst value, every corner
   * - DR-3
     - serious
     - The 10 MOhm meter on the test pin draws 128 nA, which a 1 uA buffer tail turns into 8 to 14 mV of error.
     - Buffer tail of 10 uA or more in test mode.
     - testpath bench with 20 pF and 10 MOhm, every tap, every corner
   * - DR-4
     - serious
     - A switch in M6's gate leaves the gate floating, so M6 keeps injecting, and DC and transient disagree.
     - m6off opens a PMOS switch in M6's source, and a clamp ties M6's source to its gate while off.
     - system bench m6off step; tc bench records the m6off curve (tc_m6off_ppm)
   * - DR-5
     - serious
     - At 3.0 V, 105 C, ss and high resistors vg falls below the amplifier's floor and the loop opens.
     - M1 to M3 in their own n-wells and widened to W=120 L=2. vg stays above 0.70 V at ss_cold and at the crossings.
     - crossing rows (bgr_crossings): ss and ff at 3.0 V and 105 C, ff at 3.6 V and -40 C, ss at 3.0 V and -40 C with low resistors
   * - DR-6
     - serious
     - The knee sits above room temperature, so a room-temperature tester sees no m6off step and a dead M6 reads as good.
     - The m6off step is read at a hot insertion (85 C or above).
     - system bench: m6off step of 2 to 20 mV at ff_hot, under 2 mV at 27 C and below
   * - DR-7
     - minor
     - The sigma budget did not match the kit's mismatch coefficients.
     - R4 at W = 1 um, sinks and loads enlarged to 800 and 640 um2 a side (see the failure log).
     - mismatch row, 30 samples
   * - DR-8
     - minor
     - Thick-oxide models stop at L = 20.2 um.
     - No device is longer than 20 um.
     - every bench, which fails with no model
   * - DR-9
     - minor
     - A 15-clock frame is copied and sets the wrong mode.
     - The shadow copy needs exactly 16 bits.
     - tar bench cases with 15 and 17 clocks; system bench 15-bit frame
   * - DR-10
     - minor
     - A vccd dip with rst_n high leaves the register random.
     - The system's power-on reset holds rst_n low below 1.62 V, and the shifters give normal levels without vccd.
     - startup bench, a 10 us vdda ramp with vccd held at 0 V (row vccd_absent)
   * - DR-11
     - minor
     - A start-up that senses vbe cannot tell a started core from a stopped one over temperature.
     - The start-up senses a small PMOS on vg.
     - startup bench, 10 us and 1 ms ramps, every corner and crossing
   * - DR-12
     - minor
     - The locked configuration has no DRC, LVS or extraction, so a drawn core would be judged on its schematic.
     - The drawn core has its layout key in bgr.toml and bgr_crossings.toml, and a configuration of kind analog.
     - ``signoff run`` on bgr_core.toml (DRC, LVS, area and core rows, the q2_ring_open fault), every bench of bgr.toml on the extracted core
   * - SR-1
     - serious
     - R4 and R1 are separate materials, and at opposite kit limits the knee moves far enough to break the TC and the vg range.
     - No sizing held both extremes (three attempts in the failure log). The planned R4 trim is the cure.
     - spread rows of bgr_spreads.toml, on the pending list where they miss
   * - SR-2
     - serious
     - Without mismatch a dead chopper gives the same 0 mV step as a working one, so no bench notices.
     - The chop bench unbalances one folding node by a known current and requires opposite shifts in the two phases and a step of twice the offset.
     - chop bench through bgr_analog (row chop_function), the chopper_unconnected and chop_line_cut faults. The load-side unbalance is not built yet (listed)
   * - SR-3
     - serious
     - Settling measured against the last sample passes a core that never started or still creeps.
     - Settling is measured against the operating-point VREF at the same corner, and the run fails unless VREF holds within 1 % for the last 20 us.
     - startup bench; figure script tests with a flat wrong value and a creeping end
   * - SR-4
     - minor
     - The plan counts bits from sen rising but clears the count only on a frame-end clock, so an abort makes the tester and the RTL disagree.
     - Only a rising sclk with sen low ends a frame, one is needed before every frame, and the count saturates above 16.
     - tar bench cases: 5 bits, abort and 16 bits (dropped); 8 and 8 around an unclocked sen pulse (loaded)
   * - CR-1
     - serious
     - Tying the chop input of bgr_analog to vss left every row met, because the chop and loop benches wired the blocks by hand and the system bench read VREF alone in its chop and last windows. A stuck test mode passed too.
     - The system bench checks the twelve shifted control lines in every window and the current that the macro drives into the pin load (under 10 nA when released). The chop bench uses bgr_analog and reaches dp by name. The loop bench keeps its cut copy and checks it against an intact bgr_analog. The mismatch bench also reads the second chopper phase.
     - system and chop benches, row vref_sigma_chopped (sigma of the two-phase mean, 5 mV at most), chop_line_cut fault
   * - CR-2
     - serious
     - PSRR at ss, 3.0 V, 105 C and high resistors was 54.7 dB, because the amplifier's output sat 0.66 V above vss, M3 had 0.43 V across it and M6 carried the whole supply step. At R4 high and R1 low the loop opens (12.9 dB).
     - M1 to M3 at W=120, M6 as two devices in series, six tail units and eight sink strings a side in bgr_ea (see the failure log). psrr and loop run at the crossings and the opposite spreads.
     - rows crossing_psrr, crossing_psrr_margin (60 dB at ss, 3.0 V, 105 C on the extracted core) and crossing_loop_stability; spread_psrr and spread_loop_stability, on the pending list where they miss
   * - CR-3
     - serious
     - The register's bench checked bgr_tar against its own copy only, so a slip in the glue to the model (vbe and vptat swapped) passed.
     - bgr_macro joins bgr_tar, the glue and bgr_model. The Icarus bench drives it and checks after every frame that the pin is driven exactly in test mode, carries the model's value of the selected node, and that VREF moves by the model's m6off or chop step only in test mode.
     - tar bench (row logic_bench), macro_select_swapped fault
   * - CR-4
     - minor
     - The model bench compared VREF at the corner's supply only, so the model's supply terms could have either sign.
     - The supply terms are fitted over 3.0 to 3.6 V, and the model is compared with the transistors at the other end of the range too.
     - model bench, row model_supply
   * - CR-5
     - minor
     - Entering the test mode took VREF to 1.01 V at tt for 15 us. The buffer's parked gate lines pulled vbn down, and the bias start-up then dropped vbpc.
     - The buffer's gates stay on the bias lines and it is switched at its sources and output. The system bench prints the lowest VREF and the time back within 1 % after each mode change, and the start-up peak. The dip on leaving the test mode, when the chopper returns to phase 0, is not mended.
     - system bench figures low_*_v, settle_*_us and vref_peak_v
   * - TR-1
     - serious
     - The fixed 4.43 mV target picks a code 2 to 10 codes from the best one at the opposite spreads. R4 high and R1 low gets code -14 and 24.4 ppm/C at tt (-16 gives 17.0), R4 low and R1 high reaches the top of the range and gets 31.1 ppm/C. The knee trim sees nothing of the slope, so the Monte Carlo keeps a largest TC of about 36 ppm/C.
     - None within one insertion, which the trim is specified for. A second insertion at 25 C, trimming VREF(85 C) - VREF(25 C) to its typical value, would give 8.2 ppm/C mean and 16.1 largest on the same dies (an estimate on the R4 grid of the Monte Carlo, not built). The datasheet states both.
     - bgr_spreads rows spread_trim_tc and spread_trim_headroom; bgr_montecarlo rows trim_mc_tc, trim_mc_tc_mean and trim_mc_tc_sigma, on the pending list where they miss
   * - TR-2
     - serious
     - With the trim decoded like the test fields, writing the code with tm = 0 would leave code 0 in operation, and the untrimmed R4-high die stays at 95 ppm/C.
     - The trim field is decoded without tm, so it acts in normal mode. The register table says so.
     - tar bench, each trim bit to its output with tm = 0; system bench trim frame in normal mode
   * - TR-3
     - serious
     - A code change while the macro runs moves VREF by up to 9 % for about 10 us (0 to -16 peaks at 1.315 V, 0 to +15 dips to 1.148 V at tt, 85 C). A reset or brown-out returns the code to 0, and at ss, 3.0 V, 105 C an R4-high die then sits with vg at 0.31 V until the code is written again.
     - The code must be written after every power-up and reset, before VREF is used, and never while the receiver relies on VREF. The datasheet states this and the disturbance.
     - system bench trim frame (VREF against the model after the code change and back at code 0)
   * - TR-4
     - minor
     - The written steps read V_off once at code 0 while the bench reads it at every code, gave no wait after a frame, no reading resolution and no reject rule, so a dead M6 would end at +15 and pass.
     - The datasheet's procedure follows the bench: both readings at each trial code, offset-binary bisection and the nearer bracketing code, a wait of 25 us after each frame, 0.1 mV resolution, and a reject rule on the final step and on a step under 1 mV at +15.
     - trim bench (rows trim_tc, trim_mc_*, spread_trim_*); unit tests of the procedure at both ends of the range
   * - TR-5
     - minor
     - The model had no trim input, so at 105 C it is 10.6 mV off at code +15 and 6.4 mV at -16.
     - The model scales R4 with the code, with the unit and the switches measured by the model bench.
     - model bench (row model, code 0), model tests at codes +15 and -16, system bench trim frame against the model
   * - TR-6
     - minor
     - Forty samples of the trim procedure add 41 to 80 CPU-minutes to CI, against 78 today.
     - The readings run in one ngspice session a sample, the Monte Carlo leaves out the chop step, and the configurations run side by side with the locked one first. ``.ci/run`` took 26.7 minutes on a clean clone (failure log).
     - CI log time
   * - DD-1
     - serious
     - Each R4 strip had 1.9 um of uncontacted poly and one row of two contacts at each end, which the kit's model and capacitance-only extraction leave out: about 183 and 152 Ohm a unit, 3.5 and 6.5 % of R4. Carrying them moved the box TC at tt from 5.4 to 7.2 (poly) and 13.3 ppm/C (poly and contacts).
     - Two rows of two contacts at each end, the inner one 0.1 um from the marker. What Magic's resistance extraction still adds, 139 Ohm a unit with the links, is the r of every unit in the schematic and in the simulated extraction. R4 re-centred at code 0 (104.85 um a unit). The R1 to R3 heads are the kit PCell's, which the res_high_po model's head term holds.
     - ``signoff run`` on bgr_core.toml (pex checks the simulated extraction against the schematic), tc rows of bgr.toml, ``make core-wires`` (0.23 to 0.29 mV of VREF and at most 0.34 ppm/C left over, note bgr_core layout)
   * - DD-2
     - serious
     - The loop rows passed a loop with no gain: at ss, 3.0 V, 105 C with R4 high and R1 low the phase margin was 120 deg with a DC loop gain of 5 dB. The ss, 3.0 V, 105 C crossing had 59.7 dB.
     - The loop bench prints the DC loop gain of both chopper phases, and each configuration that runs it holds 60 dB.
     - rows loop_gain, crossing_loop_gain and spread_loop_gain; unit tests of the gain figure
   * - DD-3
     - serious
     - A reset or a loss of vccd returns the trim to code 0, where a die with R4 high and R1 low at ss, 3.0 V, 105 C had vg at 0.30 V, the folded cascode at its floor and an open loop.
     - An NMOS follower, body on source, between the folded cascode and vg, so the cascode works about 0.8 V above vg. A shorter R4 with a wider M6 was tried and cost the nominal die 6 to 8 ppm/C (failure log). vg still reaches 0.27 V there and M3 leaves saturation, so the untrimmed TC, the supply rejection and the vg row at that spread stay open.
     - rows spread_loop_gain, spread_amp_headroom and crossing_amp_headroom (folded cascode's output above 0.45 V); spread_headroom, spread_psrr and spread_tc on the pending list
   * - DD-4
     - minor
     - The production test's waits were quoted at the 1 % band and from a review row that held no such figure, while the procedure reads to 0.1 mV, and only code writes of +15 were covered (0 to -16 to 0 peaks at 1.32 V and dips to 1.12 V at ff_hot).
     - The system bench prints, for every mode change and for codes +15, -16 and -1 each written and written back, the time to stay within 0.1 mV and the lowest and highest VREF, and counts a window that does not settle as a failure. The datasheet quotes them.
     - system bench (row function), figures settle_fine_*_us, low_*_v and high_*_v; unit tests of the settling measure
   * - DD-5
     - minor
     - The datasheet's box TC maximum of 5.9 ppm/C came from the nominal corners and read as a guarantee, while 40 dies of process and mismatch reached 43.5 ppm/C at code 0.
     - The datasheet gives the corner figures as the nominal die's and adds the Monte Carlo at code 0 and after trim (mean, sigma, largest, dies over 25 and 40 ppm/C), with the run named.
     - ``make trim-study`` (doc/trim_dies.md), bgr_montecarlo.toml rows
   * - DD-6
     - minor
     - What VREF can drive was not stated: it comes from M3's drain outside the loop, 181 kOhm at tt, and a 1 pF capacitor at 0 V pulls it to 1.02 V. The PSRR text held only to 1 kHz.
     - A drive bench prints the output impedance, the DC load and the charge kick that move VREF by 1 mV, the largest load capacitance that meets the settling row, and PSRR to 10 MHz at every locked corner (recorded, no limit). The datasheet states them.
     - ``signoff sim signoff/bgr.toml drive --corner tt,ss_cold,ff_hot`` in ``make datasheet``; unit tests of the drive figures
   * - DD-7
     - minor
     - The correlations, the best code of each die and the second-insertion estimate behind the trim's choices came from scripts that were not kept, and the per-die results stayed in build/.
     - ``make trim-study`` reruns them on the current core: the procedure, the TC at code 0, the chop step, the slope with M6 off, the best code and the code of a second insertion for each die, and writes the per-die table, which is committed.
     - doc/trim_dies.md and its generator scripts/trim_study.py, with unit tests
   * - ER-1
     - minor
     - The follower lifts the folded cascode's output by 0.7 to 0.9 V, so at ff, 3.6 V, -40 C the NMOS cascode sees 2.36 V instead of 1.50 V, its impact-ionisation current to the substrate rises from 0.07 to 72 pA and the DC loop gain falls from 73.9 to 66.7 dB. With R4 low, R1 high and code -16 there it is 63.2 dB.
     - None in this step: 60 dB holds. The NMOS cascodes on their own p-wells give back 73.8 dB (a review run) and are left for the drawing of bgr_ea, which needs deep n-wells for the follower already.
     - row crossing_loop_gain at ff_3v6_cold (66.7 dB)
   * - ER-2
     - minor
     - Nothing held the folded cascode's output under its upper limit. The least margin found under vdda is 0.62 V (ff, 3.6 V, -40 C, R4 low and R1 high, code -16), 0.97 V at code 0.
     - The tc sweeps record the least vdda less the cascode's output, held to 0.5 V at the crossings and spreads.
     - rows crossing_amp_top and spread_amp_top
   * - ER-3
     - minor
     - The notes still said that the loop opens at the spread, gave 19.8 uA of supply current and called the 0.45 V on vg the amplifier's floor. The loop now holds 63.6 dB there, the current is 21.5 uA, and vg's 0.45 V now stands for M3's headroom under VREF, which is what fails at the spread (34 mV).
     - The README, the datasheet, the pending list and the vg rows' texts were brought up to date.
     - rows crossing_headroom and spread_headroom; the pending list
   * - ER-4
     - minor
     - The follower's body on its source needs an isolated p-well in a deep n-well, which the schematic neither records nor models (about 70 fF to vdda and 40 pA into vg at 105 C).
     - The requirement is noted in bgr_ea. Modelled as a capacitor and a current source in a review run, the junction moved PSRR by 0.7 dB at 10 MHz and nothing else. The kit's own pw2dn diode model gave a false operating point in that run.
     - DRC, LVS and extraction of bgr_ea once it is drawn
   * - TP-1
     - serious
     - The tap tree and six more shifters make every operating point of bgr_analog 1.5 to 1.9 times dearer, and the Monte Carlo of both flows with their sweeps and the insertion-error runs would take CI to about 230 CPU-minutes, against 150.
     - The trim bench and the tc bench solve their points from a nodeset of a gmin-stepped point of the same controls (scripts/solver.py), about five times faster than the plain deck; one nodeset session runs at a time (failure log).
     - CI time printed by ``.ci/run``; unit tests of the solver's parts
   * - TP-2
     - serious
     - The nodeset speed-up was not reproduced as planned: with the sign-off options it was slower, and without them VREF was off by up to 401 uV (95 C) at the default tolerance.
     - The recipe is fixed: a nodeset of every node of a gmin-stepped point under the same controls, plain Newton at reltol 1e-5 and vntol 1e-8, a point taken only when plain Newton reaches it within 100 iterations and solved with gmin stepping otherwise, and a sweep solved again with gmin stepping when its second difference jumps. A Monte Carlo die's sweep agrees with gmin stepping to 0.73 uV (failure log).
     - tc rows of bgr.toml on the solver against tc_curves on the plain deck (3.1166 ppm/C both, tt); unit tests of the nodeset and smoothness checks
   * - TP-3
     - serious
     - The slope read at knee code 0 changes with the knee code that follows: up to 4.7 slope codes (3.3 ppm/C) at knee code -7 on a mismatch die.
     - The hot insertion comes first: the knee code is set there, and the slope is read at that knee code at both insertions.
     - trim bench rows trim2_tc, trim2_mc_tc and trim2_mc_tc_mean
   * - TP-4
     - serious
     - The ladder spans s = 0.951 to 1.015 while the trial needed 0.975 to 1.023, and a die beyond the range saturates.
     - The trial's need was read with the knee code of the old procedure; with the knee re-centred the need centres on the nominal die's s of 0.984. The tuning dies' slope codes before rounding, with four sigma, are set against the range in the trim study, and every die counts in the rows at its clamped code.
     - ``make trim-study`` (doc/trim_dies.md); row trim2_mc_tc
   * - TP-5
     - serious
     - Drawing the judging dies with the sample number plus an offset changed only the process draw, so a judging die would carry a tuning die's mismatch.
     - The bench rewrites the seed of the sign-off header as well and prints the die's seed; the trim study refuses dies that share a seed.
     - unit test of the reseeded header; trim study's seed check
   * - TP-6
     - serious
     - The test pin's error moves with the meter's load: with 10 MOhm it drifts by 161 uV from 25 to 85 C, 3.1 slope codes, which a high-impedance meter would not see, so constants set at one load mis-trim at another.
     - The two-insertion readings are taken with the pin loaded by 10 MOhm, as in the datasheet's load table, on which the constants were set. The datasheet states it.
     - review run with a 1 GOhm meter (3 codes); the benches load the pin with 10 MOhm
   * - TP-7
     - minor
     - The planned insertion-error cases (24, 86) and (26, 84) keep the sum of the temperatures and cannot fail; both insertions off in the same direction move the code by 1.4 codes.
     - The cases are both insertions 1 C above and both 1 C below what the procedure assumes.
     - row trim2_insertion_error at the three locked corners; the ten Monte Carlo dies of signoff/bgr_insertion.toml
   * - TP-8
     - minor
     - An open ladder element or a stuck tree line leaves the two readings normal, and the interpolated code can be wrong by up to 32 codes.
     - A reading at the chosen code, at the cold insertion, must lie within two code steps of the line through the two codes read, or the die is rejected.
     - rows trim2_check and trim2_mc_check; unit tests of the check
   * - ST-1
     - serious
     - The one-insertion flow's target and windows were set on the same 40 dies whose figures the datasheet quoted, and the figures did not carry to other dies.
     - Every constant of either flow is set on the nominal die and the tuning dies (seeds 1 to 40) by ``make trim-study``; every Monte Carlo figure quoted comes from the judging dies (seeds 1001 to 1040), which set nothing. The resistor trim note names the set behind each constant and figure.
     - signoff/bgr_montecarlo.toml (judging dies) in CI; ``make trim-study`` (tuning dies)
   * - ST-2
     - minor
     - The one-insertion flow moved dies that were good at code 0 to worse codes, because it reads the knee at one temperature while the die's slope sets where its best knee lies.
     - Each flow's count of dies made worse is printed, and the datasheet states it. A dead band around the step target, inside which code 0 stays, was evaluated on the tuning dies (doc/trim_dies.md).
     - stretch rows trim_mc_worse and trim2_mc_worse; the Monte Carlo summary in CI
   * - ST-3
     - minor
     - A trim of the PTAT gain moves VREF's level, and no figure showed by how much.
     - The Monte Carlo prints VREF at 27 C at code 0 and after each flow (mean, sigma, 3 sigma in %).
     - Monte Carlo summary in CI; trim study
   * - ST-4
     - minor
     - Figure 3's caption gave 67.2 dB where the table and plot gave 73.2 dB, and the failure log gave about 20 mV across M3 at the R4-high spread where the spread run gave 34 mV.
     - Both mended, and every caption checked against the run that drew its figure.
     - ``make datasheet``
   * - ST-5
     - minor
     - The chop window came from a mismatch run at 27 C while the chop step is read at 85 C, the Monte Carlo left the chop step out, and a step that falls with the code was a reject in the bench with no rule in the datasheet.
     - The chop step is read at 85 C on every Monte Carlo die, its window is set on the tuning dies, and the datasheet gives each flow's reject rules, windows and the meaning of a saturated code.
     - ``make trim-study``; Monte Carlo summary in CI; datasheet, Production test
   * - PO-1
     - serious
     - After 5 to 100 us without vdda, charge left on vbn holds the bias start-up off, and VREF stays near 0.7 V.
     - The start-up also senses a cascoded copy of the bias current.
     - restart bench; its settling rows in bgr.toml and bgr_crossings.toml
   * - DS-1
     - minor
     - The datasheet put VREF within 0.1 mV 5 us after a slope-code write; the system bench's 0.5 us step and end-of-window reference read short.
     - Claims narrowed; the flows keep their 25 us wait.
     - none: documents only
