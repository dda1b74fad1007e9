# bgr

bgr is a curvature-corrected bandgap reference hard macro for the 3.3 V analog rail of a SKY130 optical-link receiver. It delivers VREF of about 1.215 V into 5 pF with no DC load, from 3.0 to 3.6 V and from -40 to 105 C. A PTAT current through R4 (res_generic_po, whose TC exceeds that of R1 in res_high_po) forms a PTAT-squared node that turns on M6 above room temperature, and M6's current into R3 lifts the hot end of the curve. A serial test-access register on the 1.8 V logic supply switches the correction off, routes VBE, the PTAT node and VREF to a buffered test pin, and chops the error amplifier.

## Block diagram

```
 vdda ──┬───────────────┬───────────────────────┬─────────────┐
   ┌────┴─────┐ vbp vbpc vbn vbnc  ┌────────────┴──┐     ┌────┴────┐
   │ bgr_bias ├───────────────────►│    bgr_ea     │     │ bgr_buf ├──► test (20 pF, 10 MOhm)
   └──────────┘                    └──┬─────────▲──┘     └────▲────┘
                                   vg │         │ dp dn tail  │
   ┌──────────────────────────────────▼─────────┴──┐     ┌────┴────┐
   │ bgr_core                                       ├────►│ bgr_mux │
   │ M1..M3 with R4, Q1:Q2 = 1:8, R1 R2 R3, M6,     │     └─────────┘
   │ input pair and input chopper                   │  vref vbe vptat
   └───────────────────┬────────────────────────────┘
                       └──► vref (5 pF)
 sclk sdi sen rst_n ──► bgr_tar (vccd) ──► 6 x bgr_ls ──► tm sel_* m6off chop (vdda)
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

All figures below come from the schematic (no layout is drawn yet), from one `make check` run of `signoff run signoff/bgr.toml` at the three locked corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high resistors) and ff_hot (ff, 3.6 V, 105 C, low resistors). Each bench sweeps or runs at its corner's temperature, and the tc bench sweeps -40 to 105 C at each corner. The worst corner is named.

| Figure | Specification | Result | Worst at | Bench |
|---|---|---|---|---|
| VREF, typical | 1.17 to 1.25 V | 1.2155 V | tt | system |
| VREF, every corner | 1.14 to 1.28 V | 1.2154 to 1.2157 V | ff_hot | system |
| Test-access sequence, failed modes | 0 | 0 | | system |
| Box TC, typical | 25 ppm/C (stretch 15) | 5.9 ppm/C | tt | tc |
| Box TC, every corner | 40 ppm/C | 9.7 ppm/C | ff_hot | tc |
| Box TC with M6 off (recorded, no limit) | | 42.8 to 46.2 ppm/C | | tc |
| Lowest vg over -40 to 105 C (recorded, no limit) | | 0.66 V | ss_cold | tc |
| VREF sigma, 30 mismatch samples | 15 mV | 10.1 mV | tt | mismatch |
| PSRR, DC to 1 kHz | 50 dB min | 66.6 dB | ff_hot | psrr |
| Settling after a 10 us ramp | 50 us | 21.2 us | ss_cold | startup |
| VREF after a 1 ms ramp | 1.14 to 1.28 V | 1.2154 to 1.2157 V | | startup |
| Supply current, test mode off | 40 uA | 16.3 uA | tt | idd |
| Output noise at 1 kHz (estimate from .noise) | 2 uV/rtHz (stretch) | 1.63 uV/rtHz | ff_hot | noise |
| Loop phase margin, both chopper phases | 45 deg min | 85.7 deg | ff_hot | loop |
| Test buffer phase margin, 20 pF and 10 MOhm | 45 deg min | 70.9 deg | ff_hot | buffer |
| Test-path error, every tap | 3 mV | 1.07 mV | ss_cold | testpath |
| Model against transistors, -40 to 105 C | 2 mV | 0.26 mV | ss_cold | model |
| Register bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | tar |
| Register setup and hold slack, routed, slow and fast, 5 % derate | 0 ns min | 30.4 ns, 0.10 ns | | tar_flow |
| Register routing violations | 0 | 0 | | tar_flow |

The project adds rows of its own. The chop bench unbalances one folding node of the amplifier by a known current and requires the two chopper phases to move VREF in opposite directions by equal amounts (met at every corner). The start-up bench ramps vdda with vccd held at 0 V and requires a normal VREF and an undriven test pin (met at every corner). Four planted faults (a Q2 unit left open, a dead chopper, swapped m6off shifter outputs and a register that loads long frames) are each caught by the row they aim at.

`signoff run signoff/bgr_crossings.toml`, in the same `make check` and on the schematic, runs the tc, startup, buffer and testpath benches at the crossings that the locked corners miss and with R1, R2 and R3 stretched alone to the opposite kit limit from R4. The crossings of ss and ff at 3.0 V with either resistor corner, and ff at 3.6 V and -40 C, hold every row. The opposite resistor spreads do not: the TC reaches 151 ppm/C at ss, 3.0 V with R4 high and R1 low, where vg also falls to 0.27 V, and 53 to 54 ppm/C with R4 low and R1 high. These rows are on the pending list (doc/failures.md, doc/resistor_study.md). The list also holds the parts not built yet: the drawn core and its layout fault, the datasheet, the resistor trim and the load-side chopper check.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It judges every row of the specification's limits (signoff/bgr.limits.toml, an exact copy of the locked file) at the typical, slow-cold and fast-hot corners, with 30 fixed-seed mismatch samples and the planted faults. Only its last line, SIGNOFF PASS, means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

- `make signoff` runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending.
- `make check` runs the unit tests of our own measurement and stimulus scripts and then `make signoff`. This is the test command that CI (.ci/run) calls.

Other targets are `make resistor-study` (the R1 and R4 material study, doc/resistor_study.md) and `make cosim` (the register for ngspice's d_cosim, built by every run).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, and bgr_analog above them |
| rtl | bgr_tar, the test-access register |
| model | real-number SystemVerilog model |
| benches | ngspice decks, one a bench, and their shared pieces in benches/lib |
| scripts | figure, model and flow scripts that the benches call |
| signoff | configurations, locked limits and the pending list |
| tests | unit tests, test cases and planted faults |
| doc | design notes, review table and failure log |
