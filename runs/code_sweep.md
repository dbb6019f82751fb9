# Gain against trim code

Schematic, no mismatch, from `make sweep` (the trim bench at each corner, `--samples 0`).
The trim code is the one chosen at 27 C and 1.20 V for that process corner.

| code | typ (dB) | slow_hot (dB) | fast_cold (dB) |
|---|---|---|---|
| 0 | 12.80 | 11.99 | 12.28 |
| 1 | 13.07 | 12.29 | 12.54 |
| 2 | 13.33 | 12.56 | 12.77 |
| 3 | 13.56 | 12.82 | 12.99 |
| 4 | 13.78 | 13.06 | 13.19 |
| 5 | 13.98 | 13.28 | 13.38 |
| 6 | 14.17 (trim) | 13.48 | 13.55 |
| 7 | 14.35 | 13.68 (trim) | 13.72 |
| 8 | 14.52 | 13.86 | 13.87 |
| 9 | 14.68 | 14.03 | 14.02 |
| 10 | 14.83 | 14.19 | 14.15 (trim) |
| 11 | 14.97 | 14.34 | 14.28 |
| 12 | 15.10 | 14.48 | 14.40 |
| 13 | 15.23 | 14.61 | 14.52 |
| 14 | 15.35 | 14.74 | 14.63 |
| 15 | 15.46 | 14.85 | 14.73 |
