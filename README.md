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

RESULTS_TABLE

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
