# Resistor trims

bgr has two fuse-free trims, both held in the test-access register and written by the system after every power-up. The knee trim sets the length of R4 and so the temperature at which M6 starts its correction. The slope trim sets the PTAT gain of VREF by the tap of R2 that VREF is taken from. Code 0 of both is the design that the binding rows judge, and it is also the nominal die's best pair of codes. Two production flows set them: a one-insertion flow that sets the knee alone at 85 C, and a two-insertion flow that reads the first-order slope at 85 C and 25 C and sets both.

## Why two trims

The knee of the correction sits where I R4, about VT ln 8 (R4/R1), reaches the threshold of M6. R4 is res_generic_po and R1 is res_high_po, whose sheets move independently (2.5 % and 3.5 % sigma in the kit's statistics), so the knee moves with R4/R1 and with M6's threshold. The first-order slope, seen with M6 off, moves with three further sources: the amplifier's offset and its drift, the ratio of R2+R3 to R1 and of the R4 copies, and the mismatch of Q1 against Q2. In the kit's pnp model the IS mismatch also scales XTI, so a 0.2 % IS mismatch of Q1 against the eight units of Q2 tilts delta VBE by about 1 uV/K, and the core multiplies that by about 10. No reading at one temperature separates the slope from the knee: the one-insertion flow leaves a real die far above the nominal one (judging dies below). A trial with an ideal tap on R2 showed that a per-die PTAT gain and knee reach 2.3 to 3.8 ppm/C on every die, and that the single-trim principle of Ge, Zhang, Hoogzaad and Makinwa ("A single-trim CMOS bandgap reference with a 3-sigma inaccuracy of 0.15 % from -40 C to 125 C", IEEE Journal of Solid-State Circuits, 2011), which sets the gain from the chopped VREF at one temperature, does not work on this kit's models, because the bipolars' XTI follows their IS.

## Knee trim

- All three copies of R4 are trimmed alike, since the source node of each copy follows vg and only the copy in M2's lead sets I R4. The copies keep their match.
- The code is 5 bits in two's complement, bits 12:8 of the register. One LSB is one R4 unit (111.68 um of res_generic_po and its heads, 5.84 kOhm at 27 C, 1.6 % of R4), so the range is -16 to +15 units, -26 % to +24 %.
- Each copy is a chain from vdda: a 16-unit segment, then segments of 8, 4, 2 and 1 unit, then 46 fixed units down to the source node, 77 units in all. A PMOS switch (pfet_g5v0d10v5, W=20, L=0.5, n-well on vdda) bypasses each segment. Code 0 gives 62 units with four switches on in series (360 Ohm each at 27 C, 0.4 % of R4).
- The R4 unit was lengthened from 104.85 to 111.68 um, which gives code 0 the R4 of the earlier code +4. With the slope trim at code 0, that is the nominal die's best pair (3.1 ppm/C at tt against 5.3 before). A wider M6 was worse (5.0 ppm/C at W = 1.25, 6.0 at 1.5), and a narrower one with a later knee was better but needed R4 13 % longer than the area and the headroom allow.

## Slope trim

- R2 is 13 units, a third of a unit (three units in parallel) and one more unit across a ladder of 64 equal res_high_po elements (w=0.69, l=1, about 1.0 kOhm each with its head). The ladder's 64 lower nodes are the taps, and a binary tree of 126 NMOS switches (nfet_g5v0d10v5, W=1, L=0.5, gates at vdda levels) joins one of them to vref.
- The tree carries no DC current, since VREF has no DC load, so its switches add only to VREF's output impedance (six in series, 14 to 50 kOhm). Every pair of the tree has one switch on, so no node of it floats.
- The code k is 6 bits in two's complement, register bits 15:13 and 7:5. The tree reads k + 32, so the sign bit's shifter lines cross at the core, and code 0 is tap 32. One code moves the tap by 0.0143 unit, 0.10 % of R2 (0.26 mV of VREF at 27 C, about 0.7 ppm/C of tilt). The range is s = 0.951 to 1.015 of the 14-unit R2 that the design had before.
- M6's current flows through R3 and Q3 alone, so the slope code does not change the m6off step, and the knee search can run at any slope code.
- Six more bgr_ls shifters carry the bits to vdda, 17 in all. A shifter gives its normal-mode level while vccd is absent, which is code 0.

## One-insertion flow

The knee is set at 85 C and 3.3 V from the test pin (tm = 1, sel = vref, chop = 0), with the slope code at 0.

1. Search the knee code by bisection over -16 to +15. At each trial code, read the pin with m6off = 1 (V_off) and with m6off = 0 (V_on). The step is V_on - V_off. A step at or below the target raises the code, a step above lowers it. Five trials fix the code, and of the last code and the next one up the one whose step lies nearer the target is kept.
2. Read the chop step at code 0 with M6 off (chop = 1 minus chop = 0) for the amplifier screen.
3. Write the code with tm = 0.

Both readings of a step are taken at the same code, because each code puts other R4 units into the three copies and moves VREF by a few tenths of a millivolt. The readings need 0.1 mV of resolution.

## Two-insertion flow

The hot insertion comes first, because each knee code changes the match of the three R4 copies and so the PTAT gain: the slope is read at the knee code that the die will keep. The readings are taken with the pin loaded by 10 MOhm, as in the datasheet, and averaged to 10 uV, since one slope code moves VREF(85 C) - VREF(25 C) by about 50 uV.

At 85 C (tm = 1, sel = vref):
1. The knee search of the one-insertion flow, with the same target, at slope code 0.
2. At that knee code and M6 off: VREF at slope codes -32 and 0 (chop = 0), VPTAT at code 0 (sel = vptat), and VREF and VPTAT at code 0 with chop = 1.

At 25 C, the same five readings of step 2 at the same knee code.

The thermometer P is V(vref) - V(vptat) at slope code 0 with M6 off, averaged over both chopper phases: I R2 at that code, which is PTAT (VT ln 8 times a ratio of like resistors), and the chopper's mean removes the amplifier's offset. The ratio of the change of VREF between the insertions to the change of P is a straight line in the slope code through its values at -32 and 0. The slope code is the one whose ratio lies nearest the target, which moves by -0.01 for each mV by which the knee's step misses its own target, because a knee code too late is best met by a slightly lower PTAT gain. Both readings span the same temperature interval, so an insertion that is off by a degree scales both and the ratio keeps the slope, while the insertion temperatures themselves never enter.

3. Read VREF at 25 C at the chosen slope code (M6 off, chop = 0). It must lie within two code steps of the line through the readings at -32 and 0, or the die is rejected. An open ladder element or a stuck line of the tree would fail this check.
4. Write both codes with tm = 0.

The flow takes 25 to 30 readings, about a third of them at 25 C, and the chop step of the one-insertion flow comes from the same readings.

## Constants and the dies that set them

Every constant of either flow is set on the nominal die or on the tuning dies (seeds 1 to 40 of process and mismatch together, tt, 3.3 V, extracted core), by `make trim-study`, which writes their per-die table to doc/trim_dies.md. Every Monte Carlo figure quoted in the README and the datasheet comes from the judging dies (seeds 1001 to 1040), which set nothing, in `signoff run signoff/bgr_montecarlo.toml`, which CI runs. The per-die table was written before the bias start-up gained its current sense. Its four devices move every later mismatch draw of ngspice, so each seed now draws another die, and `make trim-study` has not been run on the new netlist. The constants stay those that the table set, and the judging dies still set none of them.

| Constant | Value | Set on |
|---|---|---|
| m6off step target, both flows | 6.39 mV | the nominal die's step at code 0 and 85 C |
| slope target (dVREF over dP, M6 off) | -0.1125 | tuning dies, grid search for the lowest largest TC |
| change of the slope target with the knee step left over | -0.01 a mV | tuning dies, the same search |
| chop window at 85 C | +-80 mV | tuning dies: mean -2.7 mV and five sigma of 15.4 mV, rounded up to 5 mV |
| window of the final m6off step | 1 mV either side of the target | two knee codes; the tuning dies left at most 0.30 mV |
| check of the slope line | 2 code steps | the ladder's element mismatch (2.5 % an element) moves a tap by about 0.03 step, an estimate |

The tuning dies at the earlier slope target of -0.1088 gave a two-insertion TC of 5.18 ppm/C mean and 8.08 largest; the search over their per-die TC of every slope code then found -0.1125 and -0.01 a mV, for 3.53 mean and 4.64 largest on those dies. A dead band around the step target, inside which the one-insertion flow would keep code 0, was also evaluated there: a band of 1 mV makes 3 of the 40 dies worse instead of 10, but raises the mean from 9.1 to 9.8 ppm/C, so the flow keeps no band.

## Results on the judging dies

`signoff run signoff/bgr_montecarlo.toml` (40 judging dies, extracted core, tt, 3.3 V):

| Box TC, ppm/C | Mean | Sigma | Largest | Dies made worse than at code 0 |
|---|---|---|---|---|
| at code 0 | 14.78 | 9.02 | 37.09 | |
| one-insertion flow | 9.17 | 5.87 | 23.76 | 7 of 40 |
| two-insertion flow | 3.76 | 0.67 | 6.21 | 2 of 40 |

The one-insertion flow makes dies worse where the die's slope, which it cannot see, puts its best knee away from the one that the step target picks; the worst such die (seed 1029) went from 6.9 ppm/C at code 0 to 14.2, and the seven dies it made worse lost 1.5 to 7.2 ppm/C. The two-insertion flow made two dies worse, by 0.80 ppm/C (seed 1018, 3.70 to 4.50) and 1.22 ppm/C (seed 1015, 3.62 to 4.84). The one-insertion flow's largest TC and sigma stay on the pending list. The two-insertion flow holds every die under 8 ppm/C and the mean under 5. Its slope codes ran from -30 to +31: two dies asked for +38.6 and +42.3 and were held at +31 with 3.9 and 4.6 ppm/C, because the knee and the slope trade against each other along a valley of the TC. The tuning dies' slope codes before rounding have a sigma of 14.9 codes, so the range of +-32 covers about two sigma; a die beyond it keeps the end code and is not rejected, and the rows judge it there.

VREF at 27 C moves with the slope code: 9.24 mV sigma at code 0, 9.02 mV after the one-insertion flow and 9.28 mV after the two-insertion flow (3 sigma 2.29, 2.23 and 2.29 %). The amplifier's offset sets most of it, and a level trim would start from these figures.

With both insertions 1 C above, then 1 C below, what the procedure assumes, ten of the judging dies (seeds 1001 to 1010) keep the two-insertion TC at 4.63 ppm/C at most (`signoff run signoff/bgr_insertion.toml`, the larger of the two directions on each die), and the three locked corners hold the row trim2_insertion_error of `signoff run signoff/bgr.toml` (README).
