# vb margin at code 15, slow_hot

Project row vb_margin: the replica gate vb must stay 0.2 V below vdd at code 15 on every corner, so that the pmos feeding the replica stays saturated. Figures are from the bias bench on the schematic (`signoff sim signoff/skirl.toml bias --corner slow_hot`).

| attempt | change | vb margin at slow_hot | other effect | why it fell short |
|---|---|---|---|---|
| 1 | R1 of 220 ohm, replica pmos 32 um at l = 0.5 um | 0.182 V | pair current at code 15 is 0.88 of its design value | vb = V_S + V_GS is about 0.29 V + 0.61 V at 1.08 V supply |
| 2 | R1 and the replica resistor 10 % lower (200 ohm), before the coil lead loads were added | 0.199 V | NF at slow_hot rose from 6.20 to 6.27 dB | V_S fell by only 20 mV because the pair current rose; reverted, since it costs noise margin and still misses |
| 3 | pair and replica 20 % wider (48 um and 4.8 um), R1 of 220 ohm | 0.197 V | NF at slow_hot rose from 6.07 to 6.14 dB, and the code-8 gain at typ rose by 0.2 dB | V_GS fell by only 15 mV at 0.95 mA; reverted for the same reason |

Three attempts miss it, so the row stays in the pending list with its best figure of 0.199 V. Meeting it would take both changes at once or a smaller top-code current, each at a cost in noise figure or trim reach. The trim uses code 8 at slow_hot, where the margin is 0.29 V.
