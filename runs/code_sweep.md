# Gain against trim code

Made on 2026-12-24 at commit ef7cb42, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, no mismatch, from `signoff sim signoff/skirl.toml trim --corner CORNER --samples 0` at each corner (`make sweep`).
The trim code is the one chosen at 27 C and 1.20 V for that process corner.

| code | typ (dB) | slow_hot (dB) | slow_cold (dB) | fast_cold (dB) |
|---|---|---|---|---|
| 0 | 12.93 | 11.89 | 12.49 | 12.66 |
| 1 | 13.20 | 12.20 | 12.78 | 12.91 |
| 2 | 13.45 | 12.47 | 13.04 | 13.14 |
| 3 | 13.69 | 12.73 | 13.28 | 13.36 |
| 4 | 13.90 | 12.96 | 13.51 | 13.55 |
| 5 | 14.11 | 13.19 | 13.71 | 13.74 |
| 6 | 14.29 (trim) | 13.39 | 13.91 | 13.91 |
| 7 | 14.47 | 13.59 (trim) | 14.09 (trim) | 14.07 |
| 8 | 14.64 | 13.77 | 14.26 | 14.22 |
| 9 | 14.80 | 13.94 | 14.42 | 14.37 (trim) |
| 10 | 14.95 | 14.10 | 14.57 | 14.50 |
| 11 | 15.09 | 14.25 | 14.71 | 14.62 |
| 12 | 15.22 | 14.39 | 14.85 | 14.74 |
| 13 | 15.34 | 14.52 | 14.97 | 14.86 |
| 14 | 15.46 | 14.64 | 15.09 | 14.96 |
| 15 | 15.57 | 14.76 | 15.21 | 15.07 |

Drift of the gain with the code held, from the tester's 27 C and 1.20 V to the corner's own supply and temperature, at code 8 (dB): typ +0.00, slow_hot -0.68, slow_cold -0.19, fast_cold +0.04.
