# Gain against supply with the code held

skirl_core extracted from its layout, the other blocks schematic, from `signoff sim signoff/skirl.toml gain --corner typ --at vdd=1.08,1.2,1.32` (`make supply`). The code is chosen at 27 C and 1.20 V, then held.

| supply | trim code | gain (dB) | source step-up (dB) | drain step-up (dB) | buffer (dB) |
|---|---|---|---|---|---|
| 1.08 V | 6 | 13.89 | 0.068783 | 15.592 | -1.7706 |
| 1.2 V | 6 | 14.148 | 0.023754 | 15.837 | -1.7121 |
| 1.32 V | 6 | 14.37 | -0.018328 | 16.049 | -1.6608 |

Slope from 1.08 to 1.32 V: 2.00 dB/V.
