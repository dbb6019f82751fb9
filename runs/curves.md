# Gain, S11 and noise figure against frequency

Made on 2026-12-24 at commit ef7cb42, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

skirl_core extracted from its layout, the other blocks schematic, from `signoff sim runs/curves.toml gain_curve sparam_curve noise_curve -j 2 --out build/signoff/curves` (`make curves`), with the decks benches/gain_curve.sp, benches/sparam_curve.sp and benches/noise_curve.sp in the gain fixture. Each bench runs the trim step first, which chose code 5 at typ and code 3 at slow_hot.

The gain is the differential output over the differential input port voltage, into the 150 fF gate loads. S11 is the differential S11 against 100 ohm, from the four-port S-parameters of a second macro between 50 ohm ports. The noise figure is referred to the 2 x 50 ohm source at 290 K. The figures at 2.44 GHz agree within 0.01 dB with those that the gain and noise decks print themselves.

| figure at 2.44 GHz | typ | slow_hot |
|---|---|---|
| gain (dB) | 14.42 | |
| S11 (dB) | -23.32 | |
| noise figure (dB) | 5.34 | 6.02 |

From 2.40 to 2.48 GHz the gain lies between 14.27 and 14.45 dB and S11 is at most -22.49 dB at typ.

## Gain and S11 at typ, 1.5 to 3.5 GHz

| frequency (GHz) | gain (dB) | S11 (dB) |
|---|---|---|
| 1.50 | 3.16 | -21.65 |
| 1.55 | 3.71 | -21.35 |
| 1.60 | 4.28 | -21.08 |
| 1.65 | 4.85 | -20.83 |
| 1.70 | 5.44 | -20.61 |
| 1.75 | 6.05 | -20.41 |
| 1.80 | 6.67 | -20.25 |
| 1.85 | 7.31 | -20.13 |
| 1.90 | 7.96 | -20.06 |
| 1.95 | 8.64 | -20.05 |
| 2.00 | 9.33 | -20.12 |
| 2.05 | 10.04 | -20.29 |
| 2.10 | 10.75 | -20.58 |
| 2.15 | 11.47 | -21.03 |
| 2.20 | 12.18 | -21.66 |
| 2.25 | 12.84 | -22.45 |
| 2.30 | 13.44 | -23.28 |
| 2.35 | 13.93 | -23.87 |
| 2.40 | 14.27 | -23.85 |
| 2.45 | 14.44 | -23.13 |
| 2.50 | 14.40 | -22.03 |
| 2.55 | 14.19 | -20.89 |
| 2.60 | 13.81 | -19.85 |
| 2.65 | 13.33 | -18.96 |
| 2.70 | 12.76 | -18.22 |
| 2.75 | 12.16 | -17.59 |
| 2.80 | 11.54 | -17.06 |
| 2.85 | 10.92 | -16.59 |
| 2.90 | 10.30 | -16.19 |
| 2.95 | 9.71 | -15.83 |
| 3.00 | 9.13 | -15.51 |
| 3.05 | 8.58 | -15.21 |
| 3.10 | 8.05 | -14.94 |
| 3.15 | 7.54 | -14.69 |
| 3.20 | 7.05 | -14.45 |
| 3.25 | 6.58 | -14.22 |
| 3.30 | 6.13 | -14.01 |
| 3.35 | 5.69 | -13.81 |
| 3.40 | 5.27 | -13.61 |
| 3.45 | 4.87 | -13.43 |
| 3.50 | 4.48 | -13.25 |

## Gain and S11 at typ, 2.40 to 2.48 GHz

| frequency (GHz) | gain (dB) | S11 (dB) |
|---|---|---|
| 2.400 | 14.273 | -23.85 |
| 2.405 | 14.298 | -23.80 |
| 2.410 | 14.321 | -23.75 |
| 2.415 | 14.342 | -23.70 |
| 2.420 | 14.361 | -23.63 |
| 2.425 | 14.378 | -23.56 |
| 2.430 | 14.394 | -23.49 |
| 2.435 | 14.407 | -23.40 |
| 2.440 | 14.419 | -23.32 |
| 2.445 | 14.428 | -23.23 |
| 2.450 | 14.436 | -23.13 |
| 2.455 | 14.441 | -23.03 |
| 2.460 | 14.445 | -22.93 |
| 2.465 | 14.446 | -22.82 |
| 2.470 | 14.446 | -22.71 |
| 2.475 | 14.444 | -22.60 |
| 2.480 | 14.440 | -22.49 |

## Noise figure, 2.0 to 2.9 GHz

| frequency (GHz) | typ (dB) | slow_hot (dB) |
|---|---|---|
| 2.00 | 6.26 | 6.84 |
| 2.02 | 6.18 | 6.75 |
| 2.04 | 6.10 | 6.65 |
| 2.06 | 6.02 | 6.57 |
| 2.08 | 5.95 | 6.48 |
| 2.10 | 5.88 | 6.41 |
| 2.12 | 5.81 | 6.34 |
| 2.14 | 5.75 | 6.27 |
| 2.16 | 5.70 | 6.22 |
| 2.18 | 5.64 | 6.16 |
| 2.20 | 5.60 | 6.12 |
| 2.22 | 5.55 | 6.08 |
| 2.24 | 5.51 | 6.04 |
| 2.26 | 5.48 | 6.01 |
| 2.28 | 5.44 | 5.99 |
| 2.30 | 5.42 | 5.98 |
| 2.32 | 5.39 | 5.97 |
| 2.34 | 5.37 | 5.96 |
| 2.36 | 5.36 | 5.96 |
| 2.38 | 5.35 | 5.97 |
| 2.40 | 5.34 | 5.98 |
| 2.42 | 5.34 | 6.00 |
| 2.44 | 5.34 | 6.02 |
| 2.46 | 5.34 | 6.05 |
| 2.48 | 5.35 | 6.08 |
| 2.50 | 5.36 | 6.12 |
| 2.52 | 5.37 | 6.16 |
| 2.54 | 5.39 | 6.20 |
| 2.56 | 5.41 | 6.25 |
| 2.58 | 5.44 | 6.30 |
| 2.60 | 5.46 | 6.36 |
| 2.62 | 5.49 | 6.41 |
| 2.64 | 5.53 | 6.48 |
| 2.66 | 5.56 | 6.54 |
| 2.68 | 5.60 | 6.61 |
| 2.70 | 5.64 | 6.68 |
| 2.72 | 5.68 | 6.75 |
| 2.74 | 5.73 | 6.82 |
| 2.76 | 5.77 | 6.90 |
| 2.78 | 5.82 | 6.97 |
| 2.80 | 5.87 | 7.05 |
| 2.82 | 5.93 | 7.13 |
| 2.84 | 5.98 | 7.21 |
| 2.86 | 6.04 | 7.30 |
| 2.88 | 6.09 | 7.38 |
| 2.90 | 6.15 | 7.47 |
