# Two-tone intercept with the extracted core

skirl_core extracted from its layout, the other blocks schematic, from `signoff sim signoff/skirl.toml twotone --corner typ` (`make twotone-extracted`).

| figure | value |
|---|---|
| corner | typ |
| trim code | 6 |
| IIP3 | -2.67 dBm |
| tone levels at the input port | -30.34 and -30.36 dBm (-30 dBm available each) |

The lines below are read from twotone.raw, which the bench writes into build/signoff/skirl.sim.twotone/spec/twotone/typ, over the coherent 200 ns window from 250 to 450 ns that its post script also uses (skirl.rawfile and skirl.spectrum). Levels are in dBm into 100 ohm differential, at the input port (v(inp) - v(inn)) and at the output (v(outp) - v(outn)). The intercept is the first tone's input level plus half the difference in dB between the mean output power of the two tones and that of the stronger third-order product.

| frequency (GHz) | line | input (dBm) | output (dBm) |
|---|---|---|---|
| 2.41 | seventh-order product | -174.58 | -146.37 |
| 2.42 | fifth-order product | -152.54 | -112.62 |
| 2.43 | third-order product | -102.89 | -71.47 |
| 2.44 | tone | -30.34 | -16.09 |
| 2.45 | tone | -30.36 | -16.16 |
| 2.46 | third-order product | -103.88 | -74.83 |
| 2.47 | fifth-order product | -155.17 | -112.39 |
| 2.48 | seventh-order product | -173.73 | -146.81 |
