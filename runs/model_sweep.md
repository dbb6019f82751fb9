# Model against supply and temperature

Made on 2026-12-24 at commit 7b5fcd0, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, from the model bench at typical process without mismatch (`make model-sweep`). The code is chosen at 27 C and 1.20 V, then held. The transistor gain is the model bench's own whole-macro AC run, and the two-tone intercept its own run of the two-tone bench's deck on the whole macro. The other figures come from the model, whose intercept is the sum of the third-order terms of its two-tone block runs. The largest of those terms at the stronger product is named.

From `signoff sim signoff/skirl.toml model --corner typ --at vdd=1.08,1.14,1.2,1.26,1.32 --out build/signoff/model_vdd`:

| supply (V) | trim code | gain, transistors (dB) | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) | IIP3, two-tone (dBm) | S11, model (dB) | largest third-order term |
|---|---|---|---|---|---|---|---|---|---|
| 1.08 | 6 | 14.01 | 14.00 | 5.19 | -13.2 | -4.5 | -4.6 | -22.6 | buffer |
| 1.14 | 6 | 14.16 | 14.14 | 5.16 | -13.1 | -4.3 | -4.3 | -22.1 | buffer |
| 1.2 | 6 | 14.29 | 14.28 | 5.13 | -12.9 | -4.0 | -4.1 | -21.6 | buffer |
| 1.26 | 6 | 14.42 | 14.40 | 5.11 | -12.7 | -3.8 | -3.8 | -21.2 | buffer |
| 1.32 | 6 | 14.54 | 14.52 | 5.08 | -12.5 | -3.5 | -3.5 | -20.8 | buffer |

From `signoff sim signoff/skirl.toml model --corner typ --at temp=-40,0,27,55,85 --out build/signoff/model_temp`:

| temperature (C) | trim code | gain, transistors (dB) | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) | IIP3, two-tone (dBm) | S11, model (dB) | largest third-order term |
|---|---|---|---|---|---|---|---|---|---|
| -40 | 6 | 14.20 | 14.17 | 4.64 | -11.8 | -3.3 | -3.4 | -17.0 | buffer |
| 0 | 6 | 14.31 | 14.29 | 4.93 | -12.5 | -3.7 | -3.8 | -19.4 | buffer |
| 27 | 6 | 14.29 | 14.28 | 5.13 | -12.9 | -4.0 | -4.1 | -21.6 | buffer |
| 55 | 6 | 14.21 | 14.20 | 5.35 | -13.2 | -4.3 | -4.4 | -24.5 | buffer |
| 85 | 6 | 14.06 | 14.05 | 5.60 | -13.4 | -4.6 | -4.6 | -28.6 | buffer |

Against trim code at typ, from `signoff sim signoff/skirl.toml model --corner typ --out build/signoff/model_codes`, then `python3 -m skirl.model --every-code` on that run's header and netlist at 27 C:

| code | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) |
|---|---|---|---|---|
| 0 | 12.92 | 5.73 | -11.5 | -2.7 |
| 1 | 13.19 | 5.61 | -11.8 | -3.0 |
| 2 | 13.44 | 5.50 | -12.0 | -3.2 |
| 3 | 13.67 | 5.39 | -12.3 | -3.4 |
| 4 | 13.89 | 5.30 | -12.5 | -3.6 |
| 5 | 14.09 | 5.21 | -12.7 | -3.8 |
| 6 | 14.28 | 5.13 | -12.9 | -4.0 |
| 7 | 14.45 | 5.06 | -13.1 | -4.2 |
| 8 | 14.62 | 4.98 | -13.2 | -4.4 |
| 9 | 14.78 | 4.92 | -13.4 | -4.5 |
| 10 | 14.92 | 4.86 | -13.5 | -4.7 |
| 11 | 15.06 | 4.80 | -13.7 | -4.8 |
| 12 | 15.19 | 4.74 | -13.8 | -4.9 |
| 13 | 15.32 | 4.69 | -14.0 | -5.1 |
| 14 | 15.44 | 4.64 | -14.1 | -5.2 |
| 15 | 15.55 | 4.59 | -14.3 | -5.3 |
