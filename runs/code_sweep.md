# Gain against trim code

Schematic, no mismatch, from `make sweep` (the trim bench at each corner, `--samples 0`).
The trim code is the one chosen at 27 C and 1.20 V for that process corner.

| code | typ (dB) | slow_hot (dB) | fast_cold (dB) |
|---|---|---|---|
| 0 | 10.89 | 10.02 | 9.94 |
| 1 | 11.47 | 10.61 | 10.59 |
| 2 | 11.97 | 11.16 | 11.09 |
| 3 | 12.42 | 11.61 | 11.58 |
| 4 | 12.90 | 12.15 | 12.01 |
| 5 | 13.25 | 12.50 | 12.39 |
| 6 | 13.57 | 12.84 | 12.70 |
| 7 | 13.86 (trim) | 13.13 | 13.00 |
| 8 | 14.19 | 13.50 (trim) | 13.29 |
| 9 | 14.43 | 13.73 | 13.54 |
| 10 | 14.65 | 13.96 | 13.75 |
| 11 | 14.86 | 14.15 | 13.96 (trim) |
| 12 | 15.08 | 14.38 | 14.15 |
| 13 | 15.25 | 14.53 | 14.33 |
| 14 | 15.41 | 14.66 | 14.48 |
| 15 | 15.56 | 14.77 | 14.63 |
