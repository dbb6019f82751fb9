# Model intercept, window of the two-tone block runs

Made on 2026-12-24 from the decks that the model bench wrote at slow_cold, code 7, before commit 7b5fcd0, whose model writes the same deck text. Kit ihp-sg13g2 (its model and rule files hash to 04ef5895236b), ngspice 45, signoff 1.6c. The blocks are the core, tank and buffer, each extracted from its own layout.

The model's two-tone block runs start their coherent 100 ns window 150 ns after the tones start, against 250 ns and 200 ns in the two-tone bench of the whole macro, to keep the model bench short. The two decks (source common mode held, and on the source network) were run again by hand with ngspice and the sign-off's start-up file, out to 450 ns, and each line was read over three windows with skirl.model.read_tones. Levels are per side, in dB against 1 V.

| window | held, 2f1-f2 output (dB) | held, 2f2-f1 output (dB) | on the network, 2f1-f2 output (dB) | on the network, 2f2-f1 output (dB) | on the network, 2f1-f2 source current (dB against 1 A) | tone output (dB) |
|---|---|---|---|---|---|---|
| 150 to 250 ns | -85.67 | -85.61 | -81.20 | -86.56 | -140.20 | -28.911 |
| 250 to 450 ns | -85.67 | -85.61 | -81.20 | -86.56 | -140.21 | -28.911 |
| 350 to 450 ns | -85.67 | -85.61 | -81.20 | -86.56 | -140.21 | -28.911 |

Every line agrees within 0.01 dB, so the shorter window leaves the model's intercept unchanged at the printed digits.
