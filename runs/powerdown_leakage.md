# Power-down current at the fast, hot corners

Written from runs made before commit 93b7223, where this record first appears, on 2026-12-24. The kit's and the tools' versions of those runs were not written down; the machine that renews the other records holds ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 and signoff 1.6c, and the kit ihp-sg13g2 whose model and rule files hash to 04ef5895236b.

Project row pd_current holds the vdd current 2 us after pwrdn rises at 1 uA. It is met at the four corners of the sign-off (0.004 to 0.090 uA in the whole run of the README), and missed at the two crossings of ff with 85 C, which `make crossings` runs (runs/crossings.md): 1.90 uA at 1.32 V and 1.68 uA at 1.08 V with the extracted core. A split of the current by device at ff, 1.32 V and 85 C, from an ngspice run on a copy of the powerdown deck with the landed buffer, gave about 0.52 uA through each pair device, 0.67 uA through each buffer sink and 0.10 uA through the DAC cascode, each with its gate at vss and about 1.3 V from drain to source.

| attempt | change | current at ff, 1.32 V, 85 C | run | why it fell short |
|---|---|---|---|---|
| 1 | the landed buffer, sinks of 40 um at 0.94 mA | 2.61 uA | `signoff sim runs/crossings.toml powerdown --corner fast_hot_low --schematic --at vdd=1.32`, schematic | the pair and the sinks leak below threshold with their gates at vss |
| 2 | the buffer of the power work, sinks of 19 um at 0.45 mA | 1.90 uA | `make crossings`, extracted core | the sinks' share halves, and the pair's 1.04 uA alone is over the limit |
| 3 | pair and replica at l = 0.26 um, widths scaled to 78 and 7.8 um | 3.18 uA | `signoff sim runs/crossings.toml powerdown --corner fast_hot_high --schematic` on a scratch copy of the core, not kept | the leakage rose at the longer length at the same W/L, which points to a lower threshold there in the kit's model; the cause was not looked into further |

No switch on a bias node can take the pair's gates below their sources, which sit at vss through R1, and a switch in the pair's or the sinks' source path would sit in the RF path. The leakage stays listed in the pending list with its best figure of 1.90 uA.
