# Gain, S11 and noise figure against frequency

Made on 2026-12-24 at commit 2fdb20d, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, from `signoff sim runs/curves.toml gain_curve sparam_curve noise_curve -j 2 --out build/signoff/curves` (`make curves`), with the decks benches/gain_curve.sp, benches/sparam_curve.sp and benches/noise_curve.sp in the gain fixture. Each bench runs the trim step first, which chose code 6 at typ and code 7 at slow_hot.

The gain is the differential output over the differential input port voltage, into the 150 fF gate loads. S11 is the differential S11 against 100 ohm, from the four-port S-parameters of a second macro between 50 ohm ports. The noise figure is referred to the 2 x 50 ohm source at 290 K. The figures at 2.44 GHz agree within 0.01 dB with those that the gain and noise decks print themselves.

| figure at 2.44 GHz | typ | slow_hot |
|---|---|---|
| gain (dB) | 14.29 | |
| S11 (dB) | -21.61 | |
| noise figure (dB) | 5.31 | 5.77 |

From 2.40 to 2.48 GHz the gain lies between 14.10 and 14.36 dB and S11 is at most -20.59 dB at typ.

## Gain and S11 at typ, 1.5 to 3.5 GHz

| frequency (GHz) | gain (dB) | S11 (dB) |
|---|---|---|
| 1.50 | 3.60 | -21.79 |
| 1.55 | 4.18 | -21.55 |
| 1.60 | 4.77 | -21.33 |
| 1.65 | 5.37 | -21.14 |
| 1.70 | 5.99 | -20.99 |
| 1.75 | 6.63 | -20.87 |
| 1.80 | 7.28 | -20.79 |
| 1.85 | 7.95 | -20.78 |
| 1.90 | 8.64 | -20.83 |
| 1.95 | 9.35 | -20.98 |
| 2.00 | 10.08 | -21.25 |
| 2.05 | 10.81 | -21.66 |
| 2.10 | 11.55 | -22.26 |
| 2.15 | 12.26 | -23.05 |
| 2.20 | 12.93 | -23.96 |
| 2.25 | 13.51 | -24.71 |
| 2.30 | 13.97 | -24.81 |
| 2.35 | 14.27 | -24.04 |
| 2.40 | 14.36 | -22.72 |
| 2.45 | 14.26 | -21.35 |
| 2.50 | 13.97 | -20.13 |
| 2.55 | 13.53 | -19.11 |
| 2.60 | 12.99 | -18.28 |
| 2.65 | 12.39 | -17.60 |
| 2.70 | 11.76 | -17.04 |
| 2.75 | 11.11 | -16.55 |
| 2.80 | 10.48 | -16.14 |
| 2.85 | 9.86 | -15.78 |
| 2.90 | 9.26 | -15.45 |
| 2.95 | 8.68 | -15.16 |
| 3.00 | 8.12 | -14.89 |
| 3.05 | 7.59 | -14.64 |
| 3.10 | 7.08 | -14.40 |
| 3.15 | 6.59 | -14.18 |
| 3.20 | 6.12 | -13.97 |
| 3.25 | 5.67 | -13.77 |
| 3.30 | 5.23 | -13.58 |
| 3.35 | 4.81 | -13.39 |
| 3.40 | 4.41 | -13.22 |
| 3.45 | 4.02 | -13.04 |
| 3.50 | 3.64 | -12.87 |

## Gain and S11 at typ, 2.40 to 2.48 GHz

| frequency (GHz) | gain (dB) | S11 (dB) |
|---|---|---|
| 2.400 | 14.364 | -22.72 |
| 2.405 | 14.363 | -22.58 |
| 2.410 | 14.359 | -22.44 |
| 2.415 | 14.353 | -22.30 |
| 2.420 | 14.346 | -22.16 |
| 2.425 | 14.336 | -22.02 |
| 2.430 | 14.324 | -21.89 |
| 2.435 | 14.311 | -21.75 |
| 2.440 | 14.295 | -21.61 |
| 2.445 | 14.277 | -21.48 |
| 2.450 | 14.258 | -21.35 |
| 2.455 | 14.237 | -21.22 |
| 2.460 | 14.213 | -21.09 |
| 2.465 | 14.188 | -20.96 |
| 2.470 | 14.162 | -20.83 |
| 2.475 | 14.133 | -20.71 |
| 2.480 | 14.103 | -20.59 |

## Noise figure, 2.0 to 2.9 GHz

| frequency (GHz) | typ (dB) | slow_hot (dB) |
|---|---|---|
| 2.00 | 6.05 | 6.27 |
| 2.02 | 5.97 | 6.19 |
| 2.04 | 5.89 | 6.11 |
| 2.06 | 5.82 | 6.03 |
| 2.08 | 5.76 | 5.97 |
| 2.10 | 5.69 | 5.90 |
| 2.12 | 5.64 | 5.85 |
| 2.14 | 5.58 | 5.80 |
| 2.16 | 5.53 | 5.75 |
| 2.18 | 5.49 | 5.72 |
| 2.20 | 5.45 | 5.69 |
| 2.22 | 5.41 | 5.66 |
| 2.24 | 5.38 | 5.64 |
| 2.26 | 5.36 | 5.63 |
| 2.28 | 5.34 | 5.62 |
| 2.30 | 5.32 | 5.62 |
| 2.32 | 5.30 | 5.63 |
| 2.34 | 5.30 | 5.64 |
| 2.36 | 5.29 | 5.65 |
| 2.38 | 5.29 | 5.68 |
| 2.40 | 5.29 | 5.70 |
| 2.42 | 5.30 | 5.73 |
| 2.44 | 5.31 | 5.77 |
| 2.46 | 5.33 | 5.81 |
| 2.48 | 5.34 | 5.85 |
| 2.50 | 5.37 | 5.90 |
| 2.52 | 5.39 | 5.95 |
| 2.54 | 5.42 | 6.01 |
| 2.56 | 5.45 | 6.07 |
| 2.58 | 5.49 | 6.13 |
| 2.60 | 5.52 | 6.20 |
| 2.62 | 5.56 | 6.26 |
| 2.64 | 5.60 | 6.33 |
| 2.66 | 5.65 | 6.41 |
| 2.68 | 5.70 | 6.48 |
| 2.70 | 5.75 | 6.56 |
| 2.72 | 5.80 | 6.64 |
| 2.74 | 5.85 | 6.72 |
| 2.76 | 5.91 | 6.80 |
| 2.78 | 5.96 | 6.88 |
| 2.80 | 6.02 | 6.97 |
| 2.82 | 6.08 | 7.05 |
| 2.84 | 6.14 | 7.14 |
| 2.86 | 6.21 | 7.22 |
| 2.88 | 6.27 | 7.31 |
| 2.90 | 6.34 | 7.40 |
