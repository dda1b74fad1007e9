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

The knee follows VT ln 8 R4/R1 against M6's threshold, and a 30 % ratio error moves it by about 80 C, which no sizing of M6 absorbs. The design keeps 14 R2 units and M6 at W=0.5 L=20. The cure is the resistor trim that the test-access register will drive, and until then the crossing rows stay on the pending list.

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
