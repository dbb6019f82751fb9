# Gain against trim code

Schematic, no mismatch, from `make sweep` (the trim bench at each corner, `--samples 0`).
The trim code is the one chosen at 27 C and 1.20 V for that process corner.

| code | typ (dB) | slow_hot (dB) | fast_cold (dB) |
|---|---|---|---|
| 0 | 12.46 | 11.21 | 11.66 |
| 1 | 13.03 | 11.80 | 12.30 |
| 2 | 13.51 | 12.33 | 12.78 |
| 3 | 13.95 (trim) | 12.78 | 13.26 |
| 4 | 14.41 | 13.31 (trim) | 13.69 |
| 5 | 14.76 | 13.66 | 14.05 |
| 6 | 15.06 | 14.00 | 14.35 (trim) |
| 7 | 15.35 | 14.28 | 14.65 |
| 8 | 15.66 | 14.65 | 14.93 |
| 9 | 15.90 | 14.88 | 15.17 |
| 10 | 16.11 | 15.10 | 15.36 |
| 11 | 16.31 | 15.29 | 15.57 |
| 12 | 16.53 | 15.52 | 15.76 |
| 13 | 16.69 | 15.66 | 15.93 |
| 14 | 16.84 | 15.79 | 16.07 |
| 15 | 16.98 | 15.90 | 16.22 |
