# Model against supply and temperature

skirl_core extracted from its layout, the other blocks schematic, from the model bench at typical process without mismatch (`make model-sweep`). The code is chosen at 27 C and 1.20 V, then held. The transistor gain is the model bench's own whole-macro AC run, and the other figures come from the model.

From `signoff sim signoff/skirl.toml model --corner typ --at vdd=1.08,1.14,1.2,1.26,1.32 --out build/signoff/model_vdd`:

| supply (V) | trim code | gain, transistors (dB) | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) | S11, model (dB) |
|---|---|---|---|---|---|---|---|
| 1.08 | 6 | 14.04 | 14.04 | 5.20 | -11.9 | -1.1 | -21.5 |
| 1.14 | 6 | 14.18 | 14.19 | 5.17 | -11.8 | -0.8 | -21.0 |
| 1.2 | 6 | 14.31 | 14.32 | 5.14 | -11.6 | -0.5 | -20.6 |
| 1.26 | 6 | 14.44 | 14.44 | 5.12 | -11.4 | -0.1 | -20.2 |
| 1.32 | 6 | 14.55 | 14.55 | 5.09 | -11.2 | 0.3 | -19.9 |

From `signoff sim signoff/skirl.toml model --corner typ --at temp=-40,0,27,55,85 --out build/signoff/model_temp`:

| temperature (C) | trim code | gain, transistors (dB) | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) | S11, model (dB) |
|---|---|---|---|---|---|---|---|
| -40 | 6 | 14.24 | 14.25 | 4.64 | -10.4 | 1.4 | -16.5 |
| 0 | 6 | 14.34 | 14.34 | 4.93 | -11.2 | 0.2 | -18.7 |
| 27 | 6 | 14.31 | 14.32 | 5.14 | -11.6 | -0.5 | -20.6 |
| 55 | 6 | 14.22 | 14.23 | 5.37 | -11.9 | -0.9 | -23.1 |
| 85 | 6 | 14.07 | 14.07 | 5.62 | -12.1 | -1.3 | -26.9 |

Against trim code at typ, from `signoff sim signoff/skirl.toml model --corner typ --out build/signoff/model_codes`, then `python3 -m skirl.model --every-code` on that run's header and netlist at 27 C:

| code | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) |
|---|---|---|---|---|
| 0 | 12.93 | 5.74 | -9.8 | 3.4 |
| 1 | 13.21 | 5.62 | -10.2 | 2.5 |
| 2 | 13.47 | 5.51 | -10.6 | 1.7 |
| 3 | 13.70 | 5.41 | -10.9 | 1.1 |
| 4 | 13.92 | 5.31 | -11.1 | 0.5 |
| 5 | 14.13 | 5.22 | -11.4 | -0.0 |
| 6 | 14.32 | 5.14 | -11.6 | -0.5 |
| 7 | 14.50 | 5.07 | -11.8 | -0.8 |
| 8 | 14.67 | 4.99 | -12.0 | -1.2 |
| 9 | 14.83 | 4.93 | -12.1 | -1.5 |
| 10 | 14.98 | 4.86 | -12.3 | -1.8 |
| 11 | 15.12 | 4.81 | -12.4 | -2.1 |
| 12 | 15.26 | 4.75 | -12.5 | -2.3 |
| 13 | 15.38 | 4.70 | -12.7 | -2.5 |
| 14 | 15.51 | 4.65 | -12.8 | -2.7 |
| 15 | 15.62 | 4.60 | -12.9 | -2.9 |
