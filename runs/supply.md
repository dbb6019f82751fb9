# Gain against supply with the code held

skirl_core extracted from its layout, the other blocks schematic, from `signoff sim signoff/skirl.toml gain --corner typ --at vdd=1.08,1.2,1.32` (`make supply`). The code is chosen at 27 C and 1.20 V, then held.

| supply | trim code | gain (dB) | source step-up (dB) | drain step-up (dB) | buffer (dB) |
|---|---|---|---|---|---|
| 1.08 V | 6 | 14.037 | 0.080752 | 15.521 | -1.5649 |
| 1.2 V | 6 | 14.312 | 0.035359 | 15.771 | -1.4935 |
| 1.32 V | 6 | 14.551 | -0.0070022 | 15.988 | -1.4295 |

Slope from 1.08 to 1.32 V: 2.14 dB/V.
