# Gain against supply with the code held

Schematic, from `signoff sim signoff/skirl.toml gain --corner typ --at vdd=1.08,1.2,1.32` (`make supply`). The code is chosen at 27 C and 1.20 V, then held.

| supply | trim code | gain (dB) | source step-up (dB) | drain step-up (dB) | buffer (dB) |
|---|---|---|---|---|---|
| 1.08 V | 6 | 13.874 | 0.021204 | 15.624 | -1.7706 |
| 1.2 V | 6 | 14.138 | -0.02527 | 15.875 | -1.7121 |
| 1.32 V | 6 | 14.364 | -0.069104 | 16.094 | -1.6608 |

Slope from 1.08 to 1.32 V: 2.04 dB/V.
