# Gain against trim code

Schematic, no mismatch, from `make sweep` (the trim bench at each corner, `--samples 0`).
The trim code is the one chosen at 27 C and 1.20 V for that process corner.

| code | typ (dB) | slow_hot (dB) | fast_cold (dB) |
|---|---|---|---|
| 0 | 10.92 | 10.32 | 9.80 |
| 1 | 11.50 | 10.90 | 10.45 |
| 2 | 11.99 | 11.44 | 10.95 |
| 3 | 12.44 | 11.88 | 11.44 |
| 4 | 12.91 | 12.42 | 11.88 |
| 5 | 13.26 | 12.77 | 12.26 |
| 6 | 13.58 | 13.10 | 12.56 |
| 7 | 13.87 (trim) | 13.39 (trim) | 12.87 |
| 8 | 14.19 | 13.75 | 13.15 |
| 9 | 14.43 | 13.98 | 13.40 |
| 10 | 14.65 | 14.20 | 13.61 |
| 11 | 14.85 | 14.39 | 13.82 |
| 12 | 15.08 | 14.61 | 14.02 (trim) |
| 13 | 15.25 | 14.76 | 14.20 |
| 14 | 15.40 | 14.89 | 14.34 |
| 15 | 15.55 | 14.99 | 14.50 |
