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
