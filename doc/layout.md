# bgr_core layout

bgr_core is one flat cell of 232.84 by 194.75 um, 45,346 um2 by the area figure of `signoff run signoff/bgr_core.toml`, against the 60,000 um2 that the core-area row allows. It is drawn at build time by a klayout.db script (`make layout`, which writes build/layout/bgr_core.gds). The kit's fixed pnp cell is copied in from the kit when the script runs. Every resistor is a straight strip, one strip a schematic unit, so Magic extracts the drawn length: l = 107.53 um for the R4 units and l = 36.7 um for the R1 to R3 units, as in the schematic.

![bgr_core, drawn](bgr_core.png)

## Floor plan

R4 fills the top of the cell. Its 186 strips run vertically, and both ends of each copy face down, the vdda ends at the left and s1, s2 and s3 at the right, directly above M1 to M3. M1 to M3 and the M6 group form a middle row under the right end of R4. A channel of met3 tracks (vss, vbe, vptat, vref, rb, qe1 and vg) separates the middle row from the bottom row, which holds the input quad with its chopper switches, the R1 to R3 array and the pnp array. Each block reaches the channel with a met2 drop. qe2 runs along the bottom edge from the end of R1 to the Q2 ring.

vdda, vss, vg, vref, vbe and vptat are labelled on met3 in the top cell, and tail, dp, dn, chop, chopb, m6off and m6offb on met2.

## Matching

| Devices | Arrangement |
|---|---|
| R4, three copies of 62 units (w=1) | interdigitated A B C C B A along the row, two shorted dummies at each end, each copy on its own link track above and below |
| R1, R2 and R3, 3, 14 and 14 units (w=2) | one row mirrored about R1's centre unit, R1 also a quarter in from each end, R2 and R3 alternating, two dummies at each end |
| Q1, eight Q2 units, Q3 | 5 x 5 grid, Q1 in the centre, Q2 around it, Q3 in the middle of the top of the dummy ring, the other fifteen shorted to vss |
| M1, M2, M3 | same orientation, eight fingers of W=15 L=2 each, a dummy finger at each end tied to the source, each in its own n-well on its source |
| M6 | two gates of W=1 L=20 in series on one diffusion, beside its switch and clamp in one n-well on vdda |
| xma and xmb | two rows of four W=15 L=20 fingers, A B B A above B A A B, in one n-well on tail, with an n-tap between the rows |
| input chopper | the four switches on one diffusion beside the quad (rb, ga, qe1, gb, rb) |

The dummies have all their terminals on one net, so LVS drops them and the schematic does not list them.

## Checks and extraction

`signoff run signoff/bgr_core.toml` passes with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match (netgen matches uniquely, with parallel fingers and series units merged and the shorted dummies dropped), the area row and the core's own row. That row sweeps vg on the extracted core alone, with the chopper in phase 0 and M6 on, and reads VREF where rb equals qe1. It gives 1.2144 to 1.2155 V over tt, ss_cold and ff_hot. The planted fault, which leaves out the right-hand side of the Q2 emitter ring, is caught by LVS.

The extraction adds 1.49 pF of wiring and well capacitance in all (the wiring figure of the same run). The largest part is 0.39 pF from tail to vss, the n-well of the input quad. s1 to s3 carry about 52 fF each to vss in their wells, and vg about 78 fF, mostly to the nodes of M1 to M3.
