# bgr_core layout

bgr_core is one flat cell of 287.29 by 198.44 um, 57,010 um2 by the area figure of `signoff run signoff/bgr_core.toml`, against the 60,000 um2 that the core-area row allows. It is drawn at build time by a klayout.db script (`make layout`, which writes build/layout/bgr_core.gds). The kit's fixed pnp cell is copied in from the kit when the script runs. Every resistor is a straight strip, one strip a schematic unit, so Magic extracts the drawn length: l = 111.68 um for the R4 units, l = 36.7 um for the R1 to R3 units and l = 1 um for the 64 tap elements, as in the schematic.

![bgr_core, drawn](bgr_core.png)

## Floor plan

R4 fills the top of the cell. Its 235 strips run vertically, and each copy starts at vdda at the bottom left and ends at the top right, since 77 units put the two ends of a chain on opposite sides. s1, s2 and s3 come down on met3 over the last three strips to M1 to M3, which form a middle row under the right end of R4 together with the M6 group. The trim switches sit in the same row under the left end of R4, next to the vdda ends of the chains. A channel of met3 tracks (vss, vbe, vptat, vref, rb, qe1 and vg) separates the middle row from the bottom row. From left to right the bottom row holds the input quad with its chopper switches, the pnp array, the R1 to R3 array and the slope trim. Each block reaches the channel with a met2 drop. qe2 runs along the bottom edge from the end of R1 to the Q2 ring.

The fifteen knee-trim switches share one diffusion of 30 gates, W=10 L=0.5, two fingers a switch. Each copy takes ten gates folded about its r4X31 column (vdda, r4X16, r4X24, r4X28, r4X30, r4X31 and back), and neighbouring copies share their vdda column. The diffusion has one n-well on vdda with an n-tap ring. Sixteen met2 tracks between R4 and the switches carry r4X16 to r4X31 and vdda. The taps at r4X16, r4X24, r4X28 and r4X30 lie on the bottom links of R4 and drop to their tracks on met1, and the r4X31 taps lie on the top links and cross R4 on met3. The gates rise on met2 to five met3 tracks over the diffusion, one for each trim line.

The slope trim sits in one p-tap ring of 44.3 by 43.0 um under a single thick-oxide marker that encloses the ring by 0.18 um, right of the R1 to R3 array. The ladder lies across the middle of the ring in two rows of 32 elements (w=0.69, l=1), with two shorted dummies at each end of each row. Row A runs from sl0 at its top left to sl32 at its top right, and row B, above it, from sl32 back to top at its bottom left. In each row the even taps link on the side that faces the other row and cross their own row on met2, and the odd taps link on the far side. So the taps of row A (sl0 to sl31) all leave downwards and those of row B (sl32 to sl63) all leave upwards.

The switch tree takes one row of strips a level, levels 1 to 5 of sl0 to sl31 below the ladder and of sl32 to sl63 above it, with the root in a sixth row at the top. Each strip holds the two switches of one pair on one diffusion (W=1, L=0.5): the even input at the end near the ladder, the merged node in the middle and the odd input at the far end. The level's two gate lines cross every strip of the row. A strip sits on its even input, so that input and the strip's output share one met2 line, and the odd input comes past the strip on a met2 line at its side and enters the far end on met1. The tree therefore needs no crossings. st5_0 leaves the lowest row on met1, rises on a met2 track right of the gate tracks and enters the root's far end on met1, so the root's gates are swapped (tap5 on the lower line, tap5b on the upper). vref leaves the root straight up to its channel track, 1.5 fF of wiring in all.

The gate lines are contacted at the right end of each row and reach twelve met2 tracks beside the ring on met1. The tracks run down to the bottom edge of the cell, where tap0 to tap5b are labelled. top comes down on met2 from M3's drain, between the R1 to R3 array and the ring. It takes the bottom left end of row B on the way and ends at the bottom exit of the ladder unit, below the array. sl0 runs on the outermost top track of the array from the three parallel units and the ladder unit towards the ring, crosses top on met3 and lands at the top left end of row A.

vdda, vss, vg, vref, vbe, vptat and trim0 to trim4b are labelled on met3 in the top cell, tail, dp, dn, chop, chopb, m6off and m6offb on met2, and tap0 to tap5b on met2 at the bottom edge.

## Matching

| Devices | Arrangement |
|---|---|
| R4, three copies of 77 units (w=1) | interdigitated A B C C B A segment by segment from vdda, so that the segments of 16, 8, 4, 2 and 46 units have one centroid in all three copies, and the 1-unit segment as A B C, with two shorted dummies at each end and each copy on its own link track above and below |
| Knee-trim switches | one diffusion, copies a, b and c side by side, each folded about its r4X31 column |
| R1 to R3, 34 units (w=2): R1 3, R2 13, R2's third of a unit 3, the ladder unit 1, R3 14 | one row with two dummies at each end. R1 and the three parallel units are odd in number, so the two centre slots hold one of each and the halves mirror the rest: R1 a quarter in from each end, one parallel unit next to the centre, R2 and R3 alternating. The ladder unit takes the slot of an R2 unit in the right half |
| Tap ladder, 64 elements (w=0.69) | two rows of 32 in one ring next to R1 to R3, two shorted dummies at each end of each row |
| Slope switches, 126 (W=1 L=0.5) | one row a level, each pair on one diffusion, both halves of the tree in the same pattern about the ladder |
| Q1, eight Q2 units, Q3 | 5 x 5 grid, Q1 in the centre, Q2 around it, Q3 in the middle of the top of the dummy ring, the other fifteen shorted to vss |
| M1, M2, M3 | same orientation, eight fingers of W=15 L=2 each, a dummy finger at each end tied to the source, each in its own n-well on its source |
| M6 | two gates of W=1 L=20 in series on one diffusion, beside its switch and clamp in one n-well on vdda |
| xma and xmb | two rows of four W=15 L=20 fingers, A B B A above B A A B, in one n-well on tail, with an n-tap between the rows |
| input chopper | the four switches on one diffusion beside the quad (rb, ga, qe1, gb, rb) |

The dummies have all their terminals on one net, so LVS drops them and the schematic does not list them. The two centre slots move the centroid of R1 and of the three parallel units by a sixth of a pitch (0.41 um) from the centre of the row, in opposite directions.

## What the schematic carries

Capacitance-only extraction sees no resistance, and the kit's res_generic_po model holds the body under the resistor marker only. Each R4 strip is therefore contacted as closely as the rules allow: two rows of two contacts at each end, the inner row 0.1 um from the marker (the kit's own PCell leaves 1.9 um of poly there). What remains, the contacts at 152 Ohm each in Magic's extraction, the 0.1 um of poly and the links, is carried as the r of every R4 unit in cells/bgr_core.spice, 139 Ohm. The longer units keep the same heads, so the value stands. The benches simulate Magic's capacitance extraction with the same r added to each unit (scripts/core_extraction.py, run by `make layout`), which `signoff run signoff/bgr_core.toml` checks against the schematic as the project's own extraction. The carried r takes the body's temperature coefficient, while contacts and metal have their own.

R1 to R3 and the tap elements are drawn with the heads of the kit's res_high_po PCell: 2.08 um of poly beyond the marker under li, with 2 um slot contacts that end at the marker (the PCell leaves 0.02 um), three slots across a strip of w=2 and one across a strip of w=0.69. The head term of the kit's model holds them, about 160 Ohm for a unit of w=2 and about 410 Ohm of the 997 Ohm of a tap element, and the schematic carries nothing more. For the ladder we checked the following:

- Magic extracts every strip of w=0.69 as sky130_fd_pr__res_high_po_0p69 with l=1, its name for that width. The kit's combined models, which every bench loads, define that subcircuit as sky130_fd_pr__res_high_po with w=0.69, so the extraction simulates the schematic's model.
- LVS matches 495 devices and 30 ports, with the eight dummies dropped.
- The core bench at tt gives VREF = 1.2120 V both on the extracted core and on the schematic (`signoff sim signoff/bgr_core.toml core --corner tt`, with and without `--schematic`).

`make core-wires` checks the rest. It balances bgr_core alone (as benches/core.sp, both trim codes at 0) on Magic's resistance extraction and on the simulated extraction at -40, 27 and 105 C. On the last run VREF on the resistance extraction was 0.24, 0.28 and 0.22 mV higher, and vg 1.0, 2.8 and 5.7 mV higher. The VREF difference could change the box TC by 0.34 ppm/C at most, and it includes Magic's own value for the slot contacts of R1 to R3 and of the ladder, which the model's head term already holds. The vg difference is mostly the carried r's temperature coefficient.

## Checks and extraction

`signoff run signoff/bgr_core.toml` passes with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 495 devices and 30 ports (netgen matches uniquely, with parallel fingers and series units merged and the shorted dummies dropped), the area row and the core's own row. That row sweeps vg on the extracted core alone at both trim codes 0, with the chopper in phase 0 and M6 on, and reads VREF where rb equals qe1. It gave 1.2120 to 1.2126 V over tt, ss_cold and ff_hot on the last run. The planted fault, which leaves out the right-hand side of the Q2 emitter ring, is caught by LVS.

The extraction adds 2.07 pF of wiring and well capacitance in all (the wiring figure of the same run). The largest part is 0.39 pF from tail to vss, the n-well of the input quad, and the next 0.11 pF from vdda to vss. s1 to s3 carry 53 to 61 fF each to vss. The r4X31 lines of neighbouring copies couple by about 16 fF where they cross R4 side by side, which moves no DC figure. Each of tap0 to tap4b carries 17 to 21 fF, tap5 and tap5b 9 fF, and top 29 fF.
