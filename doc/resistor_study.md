# Resistor pair study

The curvature correction needs R4 to have a larger temperature coefficient than R1, so that I R4 = VT ln 8 (R4/R1) rises faster than T and M6 turns on at a knee. R2 and R3 are always R1's material, so the PTAT gain (R2+R3)/R1 carries no TC. The kit offers three poly resistors. Their sheet resistance and first-order TC, read from the kit's model files, are:

| Material | Sheet resistance | TC1 |
|---|---|---|
| res_generic_po | 48.2 ohm/sq | +892 ppm/K |
| res_high_po | 325 ohm/sq | +514 ppm/K |
| res_xhigh_po | 2000 ohm/sq | -2470 ppm/K (body) |

Three pairs have TC(R4) > TC(R1): generic over high, generic over xhigh, and high over xhigh. `make resistor-study` (scripts/resistor_study.py) builds a copy of bgr_core for each pair, with every resistor resized to the same resistance, and runs the tc bench of the whole macro at tt, ss_cold and ff_hot through `signoff sim`. All other cells are the project's.

## Result

From the last run of `make resistor-study`, on the schematic:

| R4 | R1, R2, R3 | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| res_generic_po | res_high_po | 5.5 ppm/C | 4.6 ppm/C | 5.4 ppm/C |
| res_generic_po | res_xhigh_po | no value | 18.4 ppm/C | no value |
| res_high_po | res_xhigh_po | no value | no value | 10.1 ppm/C |

Every run with res_xhigh_po in R1 stopped or is doubtful. Five of the six runs stopped with an overflow ("out of range for ^") in the model's voltage-coefficient expression of the xhigh body resistor. The xhigh body is a behavioural resistor, and ngspice does not apply its temperature coefficient. A lone res_xhigh_po (W=2 L=20) simulated at -40 and 105 C changed by 0.05 %, where res_high_po of the same size changed by 7 %. The two runs that finished therefore simulated R1, R2 and R3 without their -2470 ppm/K, which would have taken a third off R1 over the range and moved the knee far from its place. The kit's model therefore cannot judge either pair that uses res_xhigh_po, and we do not use it in any temperature-sensitive position.

## Choice

We use res_generic_po for the three R4 copies and res_high_po for R1, R2 and R3. It is the only pair that the kit's model can judge, and it meets the specification's TC at the three locked corners with a wide margin. Its weakness is that the two materials spread independently, which the locked corners do not show. The spread configuration (signoff/bgr_spreads.toml) stretches R1 alone to the opposite kit limit. There the TC reaches 56 to 100 ppm/C (see the failure log and the pending list), and only the planned trim of R4 can hold it.
