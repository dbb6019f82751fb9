# Gain against supply with the code held

Made on 2026-12-24 at commit ef7cb42 with uncommitted changes, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, from `signoff sim signoff/skirl.toml gain --corner typ --at vdd=1.08,1.2,1.32` (`make supply`). The code is chosen at 27 C and 1.20 V, then held.

| supply | trim code | gain (dB) | source step-up (dB) | drain step-up (dB) | buffer (dB) |
|---|---|---|---|---|---|
| 1.08 V | 6 | 14.012 | 0.17091 | 15.645 | -1.8038 |
| 1.2 V | 6 | 14.295 | 0.12463 | 15.892 | -1.7215 |
| 1.32 V | 6 | 14.539 | 0.0815 | 16.106 | -1.6486 |

Slope from 1.08 to 1.32 V: 2.20 dB/V.
