Written by `make trim-study`, which ran `signoff sim signoff/bgr_montecarlo.toml trim_mc --corner tt --samples 40 -j 5 -D spread=--study` on the extracted core, the tuning dies (seeds 1 to 40), corner tt (3.3 V, 27 C).

# Trim flows over the Monte Carlo, per die

Every die runs both written procedures, the one-insertion flow at 85 C and the two-insertion flow at 85 C and 25 C, both at 3.3 V, then its TC is swept at the corner for each. TC figures are box-method, -40 to 105 C, in ppm/C. The m6off and chop steps are read at the test pin at 85 C, and the slope with M6 off is the straight line through VREF over a sweep at code 0. The best slope code is the one of lowest TC at the knee code that the two-insertion flow chose.

| Seed | TC at code 0 | Knee, one insertion | TC, one insertion | Knee, two insertions | Slope code | TC, two insertions | Step at code 0 (mV) | Chop step (mV) | Slope, M6 off (uV/K) | Best slope code | TC at best |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 17.86 | -1 | 10.53 | -1 | -9 | 4.18 | 7.20 | -8.34 | -50.1 | -12 | 3.40 |
| 2 | 5.05 | +2 | 12.96 | +2 | -15 | 3.49 | 5.30 | +14.27 | -50.1 | -15 | 3.56 |
| 3 | 26.99 | +4 | 13.45 | +4 | +28 | 7.63 | 4.60 | +15.11 | -80.5 | +20 | 3.27 |
| 4 | 2.68 | -1 | 4.74 | -1 | +11 | 4.97 | 7.20 | -24.27 | -69.1 | +6 | 2.81 |
| 5 | 14.42 | +2 | 21.47 | +2 | -22 | 5.63 | 5.40 | -10.10 | -40.0 | -26 | 3.43 |
| 6 | 6.10 | 0 | 6.10 | +1 | -6 | 6.25 | 6.20 | +10.47 | -55.3 | -11 | 2.65 |
| 7 | 18.28 | -1 | 6.36 | -1 | +1 | 7.04 | 7.20 | +1.23 | -49.9 | -9 | 3.48 |
| 8 | 3.47 | +1 | 6.57 | +1 | -4 | 3.68 | 5.80 | -14.93 | -56.5 | -5 | 3.11 |
| 9 | 10.66 | -3 | 4.04 | -3 | +10 | 6.08 | 8.20 | +0.15 | -66.6 | +2 | 3.33 |
| 10 | 5.71 | -4 | 17.26 | -4 | +31 | 5.14 | 8.90 | +13.84 | -91.9 | +24 | 2.78 |
| 11 | 35.47 | -5 | 11.38 | -5 | -15 | 3.36 | 9.50 | -26.91 | -46.6 | -13 | 2.83 |
| 12 | 26.01 | -7 | 5.78 | -7 | +10 | 4.40 | 10.90 | +6.98 | -69.7 | +4 | 3.51 |
| 13 | 21.02 | +2 | 13.16 | +2 | +28 | 7.60 | 5.40 | +4.80 | -81.7 | +20 | 3.18 |
| 14 | 12.10 | +1 | 8.63 | +1 | +15 | 3.50 | 5.70 | -0.69 | -72.2 | +13 | 3.18 |
| 15 | 11.83 | +3 | 3.66 | +3 | +6 | 5.22 | 5.00 | +0.58 | -64.3 | +2 | 3.07 |
| 16 | 23.24 | -3 | 8.79 | -3 | -10 | 3.39 | 8.10 | +4.42 | -50.9 | -8 | 3.08 |
| 17 | 19.85 | -3 | 3.12 | -3 | +3 | 3.70 | 8.60 | -17.57 | -58.8 | +1 | 2.87 |
| 18 | 20.38 | +4 | 6.49 | +4 | +15 | 6.14 | 4.40 | +10.08 | -70.8 | +9 | 3.19 |
| 19 | 4.56 | +2 | 11.01 | +2 | -7 | 5.93 | 5.40 | +16.59 | -53.6 | -11 | 3.08 |
| 20 | 13.91 | +3 | 4.97 | +2 | +16 | 5.99 | 5.10 | +15.89 | -69.0 | +10 | 3.61 |
| 21 | 17.69 | +1 | 13.82 | +1 | +30 | 8.08 | 6.00 | -4.88 | -82.9 | +22 | 2.93 |
| 22 | 7.00 | -3 | 12.74 | -3 | +24 | 4.71 | 8.30 | -20.82 | -73.4 | +21 | 2.67 |
| 23 | 4.39 | -1 | 3.44 | -1 | +7 | 4.97 | 7.20 | +1.60 | -65.9 | +2 | 2.88 |
| 24 | 2.96 | 0 | 2.96 | 0 | +3 | 4.86 | 6.60 | -33.00 | -63.3 | -1 | 2.71 |
| 25 | 5.72 | +1 | 3.98 | +1 | +8 | 6.45 | 6.00 | +9.36 | -65.4 | +3 | 3.17 |
| 26 | 9.40 | +3 | 5.21 | +3 | +1 | 5.93 | 5.00 | +7.45 | -60.1 | -4 | 3.21 |
| 27 | 20.36 | -1 | 15.99 | -1 | -18 | 3.11 | 7.00 | +6.03 | -45.3 | -19 | 3.01 |
| 28 | 12.90 | +1 | 16.24 | +1 | -17 | 4.01 | 5.80 | +8.07 | -45.2 | -19 | 3.02 |
| 29 | 8.37 | 0 | 8.37 | 0 | +17 | 5.22 | 6.30 | -7.77 | -72.6 | +12 | 3.21 |
| 30 | 12.86 | -1 | 5.49 | -1 | 0 | 5.49 | 6.90 | +7.48 | -54.4 | -6 | 3.36 |
| 31 | 10.59 | +3 | 3.16 | +3 | +6 | 7.01 | 5.10 | -11.90 | -63.4 | -2 | 3.01 |
| 32 | 10.81 | +2 | 4.36 | +2 | +12 | 7.29 | 5.40 | +17.33 | -66.6 | +4 | 3.34 |
| 33 | 22.33 | -4 | 3.10 | -4 | +6 | 7.24 | 9.20 | +3.71 | -61.4 | -3 | 2.74 |
| 34 | 25.93 | -4 | 15.66 | -4 | -18 | 3.69 | 8.80 | -0.62 | -54.4 | -19 | 3.68 |
| 35 | 22.15 | -1 | 18.94 | -1 | -22 | 3.79 | 6.90 | -25.22 | -41.5 | -26 | 3.25 |
| 36 | 8.49 | 0 | 8.49 | 0 | -4 | 5.68 | 6.40 | +12.98 | -55.5 | -9 | 3.11 |
| 37 | 4.50 | -1 | 6.81 | -1 | +11 | 3.11 | 6.80 | -46.09 | -71.4 | +9 | 2.88 |
| 38 | 9.41 | -1 | 15.40 | -1 | +29 | 5.13 | 7.20 | -25.21 | -82.5 | +24 | 2.68 |
| 39 | 16.76 | -3 | 12.36 | -3 | -12 | 3.95 | 8.20 | -8.64 | -59.3 | -16 | 2.67 |
| 40 | 6.08 | 0 | 6.08 | 0 | +11 | 4.16 | 6.30 | -10.14 | -69.5 | +9 | 3.15 |

## Summary

| TC | Mean | Sigma | Largest | Over 25 | Over 40 |
|---|---|---|---|---|---|
| at code 0 | 13.46 | 8.03 | 35.47 | 4 | 0 |
| one insertion | 9.08 | 5.08 | 21.47 | 0 | 0 |
| two insertions | 5.18 | 1.41 | 8.08 | 0 | 0 |
| best slope code at the two-insertion knee | 3.10 | 0.28 | 3.68 | 0 | 0 |

The one-insertion flow makes 10 of 40 dies worse than at code 0, the two-insertion flow 7. Knee codes of the one-insertion flow run from -7 to +4, slope codes from -22 to +31. Before rounding, the slope code has a mean of +4.0 and a sigma of 15.2, so four sigma reach -56.7 to +64.6 against a range of -32 to 31.

| VREF at 27 C | Mean (V) | Sigma (mV) | 3 sigma (%) | Range (V) |
|---|---|---|---|---|
| at code 0 | 1.21357 | 8.53 | 2.11 | 1.2000 to 1.2356 |
| one insertion | 1.21346 | 8.31 | 2.05 | 1.2002 to 1.2362 |
| two insertions | 1.21448 | 8.49 | 2.10 | 1.1997 to 1.2391 |

## Constants

The nominal die (no draws) at code 0 has a TC of 3.12 ppm/C, VREF of 1.21203 V at 27 C, an m6off step of 6.390 mV at 85 C and a slope ratio of -0.1124. The procedures ran with a step target of 6.38 mV, a slope target of -0.1088 and 0 a mV of step left over.

With these constants the two-insertion flow gives 7.89 ppm/C at most and 5.20 on average over these dies, from the TC of every slope code at each die's knee code. The grid search over the slope target and its change with the step left over finds -0.1125 and -0.01 a mV, for 4.64 ppm/C at most and 3.53 on average. The step left over at the knee code runs from -0.30 to +0.25 mV.

The chop step at 85 C has a mean of -2.72 mV and a sigma of 15.43 mV, from -46.09 to +17.33 mV.

A dead band around the step target, inside which the one-insertion flow keeps code 0, gives:

| Band (mV) | Mean TC | Largest TC | Dies made worse |
|---|---|---|---|
| 0 | 9.08 | 21.47 | 10 |
| 0.25 | 9.08 | 21.47 | 10 |
| 0.5 | 9.16 | 21.47 | 9 |
| 0.75 | 9.46 | 22.15 | 7 |
| 1 | 9.78 | 22.15 | 3 |
| 1.5 | 10.30 | 22.15 | 2 |
