# Two-tone intercept with the extracted core

Made on 2026-12-24 at commit ef7cb42, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, from `signoff sim signoff/skirl.toml twotone --corner typ` (`make twotone-extracted`).

| figure | value |
|---|---|
| corner | typ |
| trim code | 6 |
| IIP3 | -4.06 dBm |
| tone levels at the input port | -30.42 and -30.45 dBm (-30 dBm available each) |

The lines below are read from twotone.raw, which the bench writes into build/signoff/skirl.sim.twotone/spec/twotone/typ, over the coherent 200 ns window from 250 to 450 ns that its post script also uses (skirl.rawfile and skirl.spectrum). Levels are in dBm into 100 ohm differential, at the input port (v(inp) - v(inn)) and at the output (v(outp) - v(outn)). The intercept is the first tone's input level plus half the difference in dB between the mean output power of the two tones and that of the stronger third-order product.

| frequency (GHz) | line | input (dBm) | output (dBm) |
|---|---|---|---|
| 2.41 | seventh-order product | -168.30 | -141.14 |
| 2.42 | fifth-order product | -149.83 | -108.09 |
| 2.43 | third-order product | -103.49 | -68.95 |
| 2.44 | tone | -30.42 | -16.19 |
| 2.45 | tone | -30.45 | -16.26 |
| 2.46 | third-order product | -104.02 | -71.09 |
| 2.47 | fifth-order product | -152.07 | -108.04 |
| 2.48 | seventh-order product | -167.58 | -141.13 |
