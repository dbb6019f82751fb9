# Model against supply and temperature

Made on 2026-12-24 at commit ef7cb42, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, from the model bench at typical process without mismatch (`make model-sweep`). The code is chosen at 27 C and 1.20 V, then held. The transistor gain is the model bench's own whole-macro AC run, and the other figures come from the model.

From `signoff sim signoff/skirl.toml model --corner typ --at vdd=1.08,1.14,1.2,1.26,1.32 --out build/signoff/model_vdd`:

| supply (V) | trim code | gain, transistors (dB) | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) | S11, model (dB) |
|---|---|---|---|---|---|---|---|
| 1.08 | 6 | 14.01 | 14.00 | 5.19 | -13.2 | -3.3 | -22.6 |
| 1.14 | 6 | 14.16 | 14.14 | 5.16 | -13.1 | -3.1 | -22.1 |
| 1.2 | 6 | 14.29 | 14.28 | 5.13 | -12.9 | -2.8 | -21.6 |
| 1.26 | 6 | 14.42 | 14.40 | 5.11 | -12.7 | -2.5 | -21.2 |
| 1.32 | 6 | 14.54 | 14.52 | 5.08 | -12.5 | -2.2 | -20.8 |

From `signoff sim signoff/skirl.toml model --corner typ --at temp=-40,0,27,55,85 --out build/signoff/model_temp`:

| temperature (C) | trim code | gain, transistors (dB) | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) | S11, model (dB) |
|---|---|---|---|---|---|---|---|
| -40 | 6 | 14.20 | 14.17 | 4.64 | -11.8 | -1.3 | -17.0 |
| 0 | 6 | 14.31 | 14.29 | 4.93 | -12.5 | -2.3 | -19.4 |
| 27 | 6 | 14.29 | 14.28 | 5.13 | -12.9 | -2.8 | -21.6 |
| 55 | 6 | 14.21 | 14.20 | 5.35 | -13.2 | -3.2 | -24.5 |
| 85 | 6 | 14.06 | 14.05 | 5.60 | -13.4 | -3.4 | -28.6 |

Against trim code at typ, from `signoff sim signoff/skirl.toml model --corner typ --out build/signoff/model_codes`, then `python3 -m skirl.model --every-code` on that run's header and netlist at 27 C:

| code | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) |
|---|---|---|---|---|
| 0 | 12.92 | 5.73 | -11.5 | -0.0 |
| 1 | 13.19 | 5.61 | -11.8 | -0.6 |
| 2 | 13.44 | 5.50 | -12.0 | -1.2 |
| 3 | 13.67 | 5.39 | -12.3 | -1.7 |
| 4 | 13.89 | 5.30 | -12.5 | -2.1 |
| 5 | 14.09 | 5.21 | -12.7 | -2.5 |
| 6 | 14.28 | 5.13 | -12.9 | -2.8 |
| 7 | 14.45 | 5.06 | -13.1 | -3.1 |
| 8 | 14.62 | 4.98 | -13.2 | -3.4 |
| 9 | 14.78 | 4.92 | -13.4 | -3.6 |
| 10 | 14.92 | 4.86 | -13.5 | -3.9 |
| 11 | 15.06 | 4.80 | -13.7 | -4.1 |
| 12 | 15.19 | 4.74 | -13.8 | -4.3 |
| 13 | 15.32 | 4.69 | -14.0 | -4.4 |
| 14 | 15.44 | 4.64 | -14.1 | -4.6 |
| 15 | 15.55 | 4.59 | -14.3 | -4.8 |
