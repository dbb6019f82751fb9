# Gain against trim code

skirl_core extracted from its layout, the other blocks schematic, no mismatch, from `make sweep` (the trim bench at each corner, `--samples 0`).
The trim code is the one chosen at 27 C and 1.20 V for that process corner.

| code | typ (dB) | slow_hot (dB) | slow_cold (dB) | fast_cold (dB) |
|---|---|---|---|---|
| 0 | 12.78 | 11.84 | 12.13 | 12.37 |
| 1 | 13.05 | 12.14 | 12.42 | 12.62 |
| 2 | 13.30 | 12.42 | 12.68 | 12.86 |
| 3 | 13.54 | 12.68 | 12.93 | 13.07 |
| 4 | 13.76 | 12.91 | 13.15 | 13.27 |
| 5 | 13.96 | 13.14 | 13.36 | 13.45 |
| 6 | 14.15 (trim) | 13.34 | 13.56 | 13.63 |
| 7 | 14.33 | 13.54 | 13.74 | 13.79 |
| 8 | 14.49 | 13.72 (trim) | 13.91 (trim) | 13.94 |
| 9 | 14.65 | 13.89 | 14.07 | 14.08 (trim) |
| 10 | 14.80 | 14.05 | 14.22 | 14.22 |
| 11 | 14.94 | 14.20 | 14.37 | 14.35 |
| 12 | 15.07 | 14.34 | 14.50 | 14.46 |
| 13 | 15.20 | 14.47 | 14.63 | 14.58 |
| 14 | 15.31 | 14.59 | 14.75 | 14.69 |
| 15 | 15.43 | 14.71 | 14.86 | 14.79 |

Drift of the gain with the code held, from the tester's 27 C and 1.20 V to the corner's own supply and temperature, at code 8 (dB): typ +0.00, slow_hot -0.53, slow_cold -0.33, fast_cold -0.08.
