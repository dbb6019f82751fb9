# vb margin at code 15, slow_hot

Written from runs made before commit 51b7d33, where this record first appears, on 2026-12-24. The kit's and the tools' versions of those runs were not written down; the machine that renews the other records holds ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 and signoff 1.6c, and the kit ihp-sg13g2 whose model and rule files hash to 04ef5895236b.

Project row vb_margin: the replica gate vb must stay 0.2 V below vdd at code 15 on every corner, so that the pmos feeding the replica stays saturated. The three attempts below were made on the schematic of the first circuit, with the bias bench (`signoff sim signoff/skirl.toml bias --corner slow_hot`) when that command still simulated the schematic core. The same command now simulates the extracted core.

| attempt | change | vb margin at slow_hot | other effect | why it fell short |
|---|---|---|---|---|
| 1 | R1 of 220 ohm, replica pmos 32 um at l = 0.5 um | 0.182 V | pair current at code 15 is 0.88 of its design value | vb = V_S + V_GS is about 0.29 V + 0.61 V at 1.08 V supply |
| 2 | R1 and the replica resistor 10 % lower (200 ohm), before the coil lead loads were added | 0.199 V | NF at slow_hot rose from 6.20 to 6.27 dB | V_S fell by only 20 mV because the pair current rose; reverted, since it costs noise margin and still misses |
| 3 | pair and replica 20 % wider (48 um and 4.8 um), R1 of 220 ohm | 0.197 V | NF at slow_hot rose from 6.07 to 6.14 dB, and the code-8 gain at typ rose by 0.2 dB | V_GS fell by only 15 mV at 0.95 mA; reverted for the same reason |

Three attempts missed it, so the row stood in the pending list with its best figure of 0.199 V until the bias change below. Meeting it would take both changes at once or a smaller top-code current, each at a cost in noise figure or trim reach. The trim used code 8 at slow_hot, where the margin was 0.29 V.

## After the bias change

The DAC was narrowed (a base of 12 units and binary legs of 1, 2, 4 and 8 units), so code 15 carries 1.08 mA of pair current at typ instead of 1.0 mA at a code-15 to code-0 ratio of 2.25 instead of 4. The pair and its replica went to l = 0.2 um at 60 and 6 um, and the pmos mirror to 96 and 192 um at l = 1 um. The row is met: 0.213 V at slow_hot on code 15 on the schematic, and 0.205 V with the extracted core in the whole run of the landing before the power work. The whole run that the README records now, with the power-down switches and the push-pull buffer, gives 0.205 V at slow_hot on code 15 again, and 0.310 V on code 8 (`signoff run signoff/skirl.toml`, bias bench). The replica pmos keeps 44 mV of V_SD over its V_DSsat there (from an operating point of the bias deck at code 15 on the schematic, before the core was drawn), and the dac cascode 99 mV.
