# bgr

bgr is a curvature-corrected bandgap reference hard macro for the 3.3 V analog rail of a SKY130 optical-link receiver. It delivers VREF of about 1.212 V into 5 pF with no DC load, from 3.0 to 3.6 V and from -40 to 105 C. A PTAT current through R4 (res_generic_po, whose TC exceeds that of R1 in res_high_po) forms a PTAT-squared node that turns on M6 above room temperature, and M6's current into R3 lifts the hot end of the curve. A serial test-access register on the 1.8 V logic supply switches the correction off, routes VBE, the PTAT node and VREF to a buffered test pin, chops the error amplifier, and holds the codes of two fuse-free trims: one of R4 that moves the knee and one of a tap on R2 that sets the PTAT gain. The datasheet is doc/datasheet.md, and the trim is described in doc/trim.md.

## Block diagram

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

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vccd | supply | 1.62 to 1.98 V | logic supply |
| vss | ground | | single ground of both domains |
| vref | output | vdda | reference, 5 pF, no DC load |
| test | output | vdda | buffered test node, high impedance when tm is 0 |
| sclk, sdi, sen, rst_n | input | vccd | test access (doc/tar.md) |
| sdo | output | vccd | serial data out |

## Results

bgr_core is drawn (doc/layout.md), and every figure of the locked configuration comes from its extracted netlist (capacitance only, with the R4 heads that the schematic carries, see Layout) with the schematic of every other cell. signoff's tables mark these rows 'on the schematic', since the configuration is of kind models and most cells are schematics, while the cells file of every run (for example build/signoff/bgr/spec/tc/tt/cells.spice) opens with bgr_core as extracted by the project. The figures come from `signoff run signoff/bgr.toml`, run by `make check`, at the three locked corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high resistors) and ff_hot (ff, 3.6 V, 105 C, low resistors). Each bench sweeps or runs at its corner's temperature, and the tc bench sweeps -40 to 105 C at each corner. The worst corner is named. The corners are the nominal die's: the spread from die to die is under Trims and in the datasheet.

| Figure | Specification | Result | Worst at | Bench |
|---|---|---|---|---|
| VREF, typical | 1.17 to 1.25 V | 1.2120 V | tt | system |
| VREF, every corner | 1.14 to 1.28 V | 1.2120 to 1.2127 V | ss_cold | system |
| Test-access sequence, failed modes | 0 | 0 | | system |
| Box TC, typical | 25 ppm/C (stretch 15) | 3.1 ppm/C | tt | tc |
| Box TC, every corner | 40 ppm/C | 3.1 to 9.0 ppm/C | ss_cold | tc |
| Box TC with M6 off (recorded, no limit) | | 51.4 to 54.5 ppm/C | | model (its transistor sweep) |
| Lowest vg over -40 to 105 C (recorded, no limit) | | 0.65 V | ss_cold | tc |
| VREF sigma, 30 mismatch samples | 15 mV | 8.0 mV | tt | mismatch |
| PSRR, DC to 1 kHz | 50 dB min | 70.0 dB | ss_cold | psrr |
| Settling after a 10 us ramp | 50 us | 38.3 us | ss_cold | startup |
| VREF after a 1 ms ramp | 1.14 to 1.28 V | 1.2120 to 1.2127 V | | startup |
| Supply current, test mode off | 40 uA | 22.2 uA | tt | idd |
| Output noise at 1 kHz (estimate from .noise) | 2 uV/rtHz (stretch) | 1.37 uV/rtHz | ff_hot | noise |
| Loop phase margin, both chopper phases | 45 deg min | 80.5 deg | ff_hot | loop |
| Test buffer phase margin, 20 pF and 10 MOhm | 45 deg min | 71.0 deg | ff_hot | buffer |
| Test-path error, every tap | 3 mV | 1.08 mV | ss_cold | testpath |
| Model against transistors, -40 to 105 C | 2 mV | 0.22 mV | ss_cold | model |
| Register bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | tar |
| Register setup and hold slack, routed, slow and fast, 5 % derate | 0 ns min | 29.5 ns, 0.10 ns | | tar_flow |
| Register routing violations | 0 | 0 | | tar_flow |

The project adds rows of its own, in the same run:

| Figure | Limit | Result | Worst at | Bench |
|---|---|---|---|---|
| Chopper against a known folding-node unbalance, failed checks | 0 | 0 | | chop |
| vdda ramped with vccd at 0 V, failed checks | 0 | 0 | | startup |
| Settling after vdda falls to 0 V for 5, 20 or 100 us, or to 0.3 or 0.6 V for 20 us, and comes back on the 10 us ramp | 50 us | 16.7 us | ff_hot | restart |
| Model against transistors at the other end of 3.0 to 3.6 V | 2 mV | 0.27 mV | tt | model |
| Model against transistors with M6 off | 2 mV | 0.16 mV | ss_cold | model |
| VREF sigma of the two chopper phases' mean, 30 samples | 5 mV | 2.01 mV | tt | mismatch |
| DC loop gain, both chopper phases | 60 dB | 71.0 dB | ss_cold | loop |
| Knee code +15 and slope codes +31, -32, -22 against the model, failed checks | 0 | 0 | | codes |

The tc bench runs point by point from a nodeset of a gmin-stepped point (scripts/solver.py), which agrees with the plain deck to under 1 uV (the tc_curves bench of `make datasheet` gives the same 3.12 ppm/C at tt) in a quarter of the time.

The loop bench prints the DC loop gain beside the phase margin, because a margin read from a loop without gain means nothing. The error amplifier drives vg through an NMOS follower (doc/datasheet.md), so the folded cascode keeps its gain where the R4 drop leaves vg low.

The chop bench drives bgr_analog and unbalances one folding node of the amplifier by a known current. The two chopper phases must move VREF in opposite directions, and the step must be twice the offset. The system bench also checks the seventeen level-shifted control lines in every window of its frame sequence, and requires the current that the macro drives into the pin load to fall under 10 nA in normal mode. It records how far VREF moves after each mode change and each code written, and how long it takes to stay within 1 % and within 0.1 mV, the resolution at which a tester reads it. A window in which VREF does not stay within either band for its last 5 us is a failure. These times, quoted in the datasheet (Test modes), come from the bench's maximum time step of 0.5 us against each window's end level and can read short by a few microseconds.

Nine planted faults are each caught by the check they aim at: a Q2 unit left open in the schematic and the drawing alike (tc), a dead branch chopper in bgr_ea and a chop line cut inside bgr_analog (chop_function), swapped m6off shifter outputs (model_m6off, the model against the transistors with M6 off), crossed knee trim lines 3 and 4 and crossed slope trim lines 1 and 2 (trim_codes), a register that loads long frames and swapped vbe and vptat selects in the glue to the model (logic_bench), and a Q2 unit drawn off the emitter net (LVS of the core).

`signoff run signoff/bgr_crossings.toml`, in the same `make check` and also on the extracted core, runs the tc (with M6 on), startup, restart, buffer, testpath, psrr and loop benches at the crossings that the locked corners miss: ss and ff at 3.0 V and 105 C with their own resistor corner, ff at 3.6 V and -40 C, and ss at 3.0 V and -40 C with low resistors. The restart bench also runs at ss, 3.6 V and 105 C with high resistors. Every row holds there. PSRR is 61.2 dB at ss, 3.0 V and 105 C, where a project row asks for 60 dB, and 59.1 dB at ff, 3.0 V and 105 C. The DC loop gain is 67.1 dB at least (ff, 3.6 V, -40 C), the lowest vg 0.60 V, the folded cascode's output 1.34 V or more, the longest settling 38.4 us after a fresh ramp and 21.6 us after an outage (ss, 3.0 V, 105 C).

`signoff run signoff/bgr_spreads.toml` runs the same benches and the trim bench on the schematic with R1, R2 and R3 stretched alone to the opposite kit limit from R4, and with their ratio 10 % off either way. At code 0 the 10 % cases hold (TC 23.6 and 30.0 ppm/C). The opposite kit limits do not: the TC reaches 108.7 ppm/C at tt and 238.4 ppm/C at ss, 3.0 V with R4 high and R1 low, and 60.2 to 61.0 ppm/C with R4 low and R1 high. With R4 high and R1 low at ss, 3.0 V and 105 C the loop keeps 60.1 dB of gain, but vg falls to 0.16 V and M3 leaves saturation, so PSRR there is 11.8 dB. These untrimmed rows are on the pending list (doc/failures.md, doc/resistor_study.md). After the one-insertion flow the same spreads hold their rows (Trims). The configuration runs the one-insertion flow alone to save CPU time; the trim bench with both flows at the six spreads (the CI run before this change, and `signoff sim signoff/bgr_spreads.toml trim` at ss, 3.0 V, R4 high and R1 low) gave 2.8 to 6.3 ppm/C after the two-insertion flow, with the slope code at an end of its range at the opposite limits.

## Trims

The register holds two trim codes (doc/trim.md). Bits 12:8 hold the knee code c, which sets every copy of R4 to 62 + c units and so moves the temperature at which M6 starts its correction. Bits 15:13 and 7:5 hold the slope code k, which picks one of 64 taps of a ladder across one unit of R2 and so sets VREF's PTAT gain in steps of 0.10 %. Code 0 of both is the nominal die's best pair. Two production flows set them through the test pin: the one-insertion flow sets the knee code at 85 C from the m6off step, and the two-insertion flow also reads VREF with M6 off at 85 C and 25 C against the die's own PTAT thermometer and sets the slope code. Their constants were set on the nominal die and 40 tuning dies (seeds 1 to 40, `make trim-study`, doc/trim_dies.md), and every Monte Carlo figure below comes from 40 judging dies (seeds 1001 to 1040) that set nothing. The trim bench (scripts/trim_bench.py) applies both written procedures through the sign-off's header and netlist, then sweeps the TC at the corner. Its rows, from the last `signoff run` of each configuration, on the extracted core unless marked:

| Figure | Limit | Result | Worst at | Configuration |
|---|---|---|---|---|
| TC after the one-insertion flow, locked corners | 10 ppm/C | 3.1 to 5.9 ppm/C | ff_hot | bgr, trim_tc |
| TC after the two-insertion flow, locked corners | 8 ppm/C | 2.7 to 4.1 ppm/C | ss_cold | bgr, trim2_tc |
| the same, both insertions 1 C above or below what the procedure assumes | 8 ppm/C | 3.1 to 4.1 ppm/C | ss_cold | bgr, trim2_insertion_error |
| TC after the one-insertion flow, 40 judging dies, largest | 10 ppm/C | 23.8 ppm/C (pending) | seed 1004 | bgr_montecarlo, trim_mc_tc |
| the same, mean | 10 ppm/C | 9.2 ppm/C | | bgr_montecarlo, trim_mc_tc_mean |
| the same, sigma | 5 ppm/C | 5.9 ppm/C (pending) | | bgr_montecarlo, trim_mc_tc_sigma |
| TC after the two-insertion flow, 40 judging dies, largest | 8 ppm/C | 6.2 ppm/C | seed 1022 | bgr_montecarlo, trim2_mc_tc |
| the same, mean | 5 ppm/C | 3.8 ppm/C | | bgr_montecarlo, trim2_mc_tc_mean |
| the same, 10 judging dies with both insertions 1 C off | 8 ppm/C | 4.6 ppm/C | | bgr_insertion, trim2_mc_insertion_error |
| Check reading off the slope line, judging dies | 0 | 0 | | bgr_montecarlo, trim2_mc_check |
| TC after the one-insertion flow, opposite spreads | 40 ppm/C | 7.2 to 26.6 ppm/C | tt, R4 high and R1 low | bgr_spreads, spread_trim_tc (schematic) |
| lowest vg after the one-insertion flow, opposite spreads | 0.45 V | 0.59 V | ss, 3.0 V, R4 high and R1 low | bgr_spreads, spread_trim_headroom (schematic) |

`make check` prints the judging dies' summary after the sign-off runs. At code 0 their TC is 14.8 ppm/C mean and 37.1 largest. The one-insertion flow makes 7 of the 40 dies worse than at code 0, because it reads the knee at one temperature while a die's slope, which it cannot see, sets where that die's best knee lies. The two-insertion flow makes two dies worse, by 0.80 and 1.22 ppm/C. VREF at 27 C has a sigma of 9.24 mV at code 0, 9.02 mV after the one-insertion flow and 9.28 mV after the two-insertion flow, since the slope code moves VREF's level by up to 8 mV. The chop step at 85 C, the amplifier screen of both flows, spreads with a sigma of 16.1 mV, and no judging die leaves its window of +-80 mV.

The Monte Carlo draws the kit's process statistics itself (scripts/process_mc.py), because the kit's process section does not move the sheet resistances as shipped. The system bench writes knee code +15 and slope codes +31, -32 and -22 through the register at every corner and checks VREF against the model's steps, then code 0 after each (datasheet, Test modes), and the codes bench repeats the codes at operating points as the short bench of the two planted faults that cross trim lines.

## Layout

bgr_core is drawn by a klayout.db script (layout/bgr_core.py) into build/layout/bgr_core.gds, which `make` builds and nothing commits. The cell is 287.29 by 198.44 um, 57,010 um2, with the knee trim's segments and switches and the slope trim's tap ladder and switch tree. `signoff run signoff/bgr_core.toml`, in `make check`, finds zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and holds the project's area row (60,000 um2 at most) and VREF of the extracted core alone (1.2120 to 1.2126 V on its last run, against 1.14 to 1.28 V). doc/layout.md gives the floor plan and the matching. The picture is made by `make layout-png` from the same GDS.

Capacitance-only extraction sees no resistance, and the kit's res_generic_po model holds the body under the resistor marker only. R4's heads are contacted up to the marker, and what remains of them (139 Ohm a unit, from Magic's resistance extraction of the drawing) is the r of every R4 unit in cells/bgr_core.spice. `make layout` adds the same r to Magic's capacitance extraction (scripts/core_extraction.py), and every configuration simulates that netlist, which `signoff run signoff/bgr_core.toml` checks against the schematic. `make core-wires` balances the core alone on Magic's resistance extraction against it at -40, 27 and 105 C: VREF differs by 0.22 to 0.28 mV, which could move the box TC by 0.34 ppm/C at most (doc/layout.md).

![bgr_core, drawn](doc/bgr_core.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It judges every row of the specification's limits (signoff/bgr.limits.toml, an exact copy of the locked file) at the typical, slow-cold and fast-hot corners, with 30 fixed-seed mismatch samples and the planted faults. signoff/bgr_core.toml holds the drawn core to DRC, LVS and its own rows, signoff/bgr_crossings.toml and signoff/bgr_spreads.toml hold the project's crossing and spread rows, signoff/bgr_montecarlo.toml the trims' Monte Carlo rows on the judging dies, and signoff/bgr_insertion.toml the two-insertion flow with its insertions 1 C off on ten of them. Only its last line, SIGNOFF PASS, means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

- `make signoff` runs `signoff run` whole on each configuration in signoff/, the six side by side with a share of the cores each, prints each run's output once all have ended, then the judging dies' Monte Carlo summary and signoff/pending.
- `make check` runs the unit tests of our own measurement and stimulus scripts and then `make signoff`. This is the test command that CI (.ci/run) calls.

Other targets are `make layout` (the core's GDS), `make layout-png` (doc/bgr_core.png), `make datasheet` (the datasheet's curves, from `signoff sim` runs of the extracted core, drawn with matplotlib installed from PyPI into build/venv-plots), `make montecarlo` and `make montecarlo-sources` (the judging dies with the study's readings, and one group of sources at a time at code 0, summarised by scripts/mc_summary.py), `make trim-study` (the nominal die and the tuning dies with both flows, the steps, the chop step, the slope with M6 off and the TC of every slope code, written to doc/trim_dies.md by scripts/trim_study.py with the constants that they suggest), `make core-wires` (the check of the drawing's resistance above), `make resistor-study` (the R1 and R4 material study, doc/resistor_study.md, from a run before the trim was added) and `make cosim` (the register for ngspice's d_cosim). `make` builds the layout with its extraction (through `signoff extract`), the d_cosim register and the scaled cells of the spread runs. The layout script runs in the Python of `$PYTHON_EXE`, which must have the klayout module, and reads the kit's pnp from `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and bgr_analog above them |
| layout | the klayout.db script that draws bgr_core |
| rtl | bgr_tar, the test-access register |
| model | real-number SystemVerilog model, and bgr_macro, the model behind the register |
| benches | ngspice decks, one a bench, and their shared pieces in benches/lib |
| scripts | figure, model and flow scripts that the benches call |
| signoff | configurations, locked limits and the pending list |
| tests | unit tests, test cases and planted faults |
| doc | datasheet, design notes, review table and failure log |
