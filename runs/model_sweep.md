# Model against supply and temperature

skirl_core extracted from its layout, the other blocks schematic, from the model bench at typical process without mismatch (`make model-sweep`). The code is chosen at 27 C and 1.20 V, then held. The transistor gain is the model bench's own whole-macro AC run, and the other figures come from the model.

From `signoff sim signoff/skirl.toml model --corner typ --at vdd=1.08,1.14,1.2,1.26,1.32 --out build/signoff/model_vdd`:

| supply (V) | trim code | gain, transistors (dB) | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) | S11, model (dB) |
|---|---|---|---|---|---|---|---|
| 1.08 | 6 | 13.89 | 13.90 | 5.16 | -7.5 | 10.6 | -22.2 |
| 1.14 | 6 | 14.02 | 14.04 | 5.13 | -7.3 | 11.0 | -21.7 |
| 1.2 | 6 | 14.15 | 14.16 | 5.10 | -7.1 | 11.5 | -21.2 |
| 1.26 | 6 | 14.26 | 14.27 | 5.08 | -7.0 | 12.3 | -20.8 |
| 1.32 | 6 | 14.37 | 14.38 | 5.06 | -6.8 | 13.4 | -20.5 |

From `signoff sim signoff/skirl.toml model --corner typ --at temp=-40,0,27,55,85 --out build/signoff/model_temp`:

| temperature (C) | trim code | gain, transistors (dB) | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) | S11, model (dB) |
|---|---|---|---|---|---|---|---|
| -40 | 6 | 13.92 | 13.93 | 4.61 | -6.1 | 19.4 | -16.8 |
| 0 | 6 | 14.12 | 14.12 | 4.90 | -6.7 | 13.2 | -19.2 |
| 27 | 6 | 14.15 | 14.16 | 5.10 | -7.1 | 11.5 | -21.2 |
| 55 | 6 | 14.12 | 14.13 | 5.32 | -7.4 | 10.4 | -24.1 |
| 85 | 6 | 14.03 | 14.04 | 5.57 | -7.5 | 9.4 | -28.4 |

Against trim code at typ, from `signoff sim signoff/skirl.toml model --corner typ --out build/signoff/model_codes`, then `python3 -m skirl.model --every-code` on that run's header and netlist at 27 C:

| code | gain, model (dB) | NF, model (dB) | P1dB, model (dBm) | IIP3, model (dBm) |
|---|---|---|---|---|
| 0 | 12.79 | 5.70 | -5.6 | 7.6 |
| 1 | 13.07 | 5.58 | -5.9 | 8.8 |
| 2 | 13.32 | 5.47 | -6.2 | 10.5 |
| 3 | 13.55 | 5.37 | -6.4 | 13.2 |
| 4 | 13.77 | 5.27 | -6.6 | 19.3 |
| 5 | 13.97 | 5.18 | -6.9 | 14.7 |
| 6 | 14.16 | 5.10 | -7.1 | 11.5 |
| 7 | 14.33 | 5.03 | -7.4 | 9.8 |
| 8 | 14.50 | 4.96 | -7.6 | 8.6 |
| 9 | 14.66 | 4.89 | -7.8 | 7.7 |
| 10 | 14.81 | 4.83 | -8.0 | 7.0 |
| 11 | 14.95 | 4.77 | -8.1 | 6.5 |
| 12 | 15.08 | 4.71 | -8.3 | 6.0 |
| 13 | 15.20 | 4.66 | -8.4 | 5.6 |
| 14 | 15.32 | 4.61 | -8.5 | 5.2 |
| 15 | 15.44 | 4.57 | -8.6 | 4.9 |
