# Gain against trim code

skirl_core extracted from its layout, the other blocks schematic, no mismatch, from `signoff sim signoff/skirl.toml trim --corner CORNER --samples 0` at each corner (`make sweep`).
The trim code is the one chosen at 27 C and 1.20 V for that process corner.

| code | typ (dB) | slow_hot (dB) | slow_cold (dB) | fast_cold (dB) |
|---|---|---|---|---|
| 0 | 12.93 | 11.61 | 12.28 | 12.81 |
| 1 | 13.20 | 11.92 | 12.57 | 13.06 |
| 2 | 13.46 | 12.20 | 12.83 | 13.29 |
| 3 | 13.70 | 12.46 | 13.08 | 13.51 |
| 4 | 13.91 | 12.71 | 13.31 | 13.71 |
| 5 | 14.12 | 12.93 | 13.52 | 13.90 |
| 6 | 14.31 (trim) | 13.14 | 13.72 | 14.07 |
| 7 | 14.49 | 13.34 | 13.90 | 14.23 |
| 8 | 14.66 | 13.53 | 14.08 | 14.38 (trim) |
| 9 | 14.82 | 13.71 (trim) | 14.24 (trim) | 14.53 |
| 10 | 14.97 | 13.87 | 14.39 | 14.66 |
| 11 | 15.12 | 14.02 | 14.54 | 14.79 |
| 12 | 15.25 | 14.16 | 14.68 | 14.91 |
| 13 | 15.38 | 14.30 | 14.81 | 15.03 |
| 14 | 15.50 | 14.42 | 14.93 | 15.13 |
| 15 | 15.61 | 14.54 | 15.04 | 15.24 |

Drift of the gain with the code held, from the tester's 27 C and 1.20 V to the corner's own supply and temperature, at code 8 (dB): typ +0.00, slow_hot -0.69, slow_cold -0.14, fast_cold +0.03.
