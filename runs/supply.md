# Gain against supply with the code held

Schematic, from `signoff sim signoff/skirl.toml gain --corner typ --at vdd=1.08,1.2,1.32` (`make supply`). The code is chosen at 27 C and 1.20 V, then held.

| supply | trim code | gain (dB) | source step-up (dB) | drain step-up (dB) | buffer (dB) |
|---|---|---|---|---|---|
| 1.08 V | 6 | 13.91 | 0.01622 | 15.664 | -1.7706 |
| 1.2 V | 6 | 14.173 | -0.030454 | 15.915 | -1.7121 |
| 1.32 V | 6 | 14.399 | -0.074552 | 16.134 | -1.6608 |

Slope from 1.08 to 1.32 V: 2.04 dB/V.
