# Corners at the crossings

Made on 2026-12-24 at commit 2fdb20d, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, from `signoff run runs/crossings.toml --only spec` (`make crossings`), which ended: SIGNOFF FAIL crossings (not signed off): 0 passed; failed: spec; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| fast_hot_high | ff | 1.32 V | 85 C | bcs |
| slow_fast_passives | ss | 1.08 V | 85 C | bcs |
| fast_slow_passives | ff | 1.32 V | -40 C | wcs |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain at 2.44 GHz at the trimmed code | at least 12 | 13.932 | dB | fast_hot_low | 13.932 | 14.66 | met on the schematic |
| gain at the trimmed code, without mismatch, within 1 dB of 14 dB | at least 13, at most 15 | 14.66 | dB | fast_slow_passives | 13.932 | 14.66 | met on the schematic |
| voltage gain at 2.40 GHz, the band's lower edge | at least 12 | 13.738 | dB | fast_hot_low | 13.738 | 14.981 | met on the schematic |
| voltage gain at 2.48 GHz, the band's upper edge | at least 12 | 14.015 | dB | fast_hot_low | 14.015 | 14.514 | met on the schematic |
| worst differential S11 from 2.40 to 2.48 GHz | at most -8 | -15.231 | dB | fast_slow_passives | -24.097 | -15.231 | met on the schematic |
| least differential mu-factor from 0.1 to 10 GHz | at least 1 | 1.5199 |  | fast_hot_low | 1.5199 | 1.7445 | met on the schematic |
| least common-mode mu-factor from 0.1 to 10 GHz | at least 1 | 1.5473 |  | fast_hot_low | 1.5473 | 1.7925 | met on the schematic |
| noise figure at 2.44 GHz | at most 6.5 | 5.8345 | dB | slow_fast_passives | 4.4586 | 5.8345 | met on the schematic |
| replica gate vb below vdd at code 15 | at least 0.2 | 0.27811 | V | slow_fast_passives | 0.27811 | 0.58955 | met on the schematic |
| follower pair gain into the 150 fF gate loads | at least -2.6 | -2.2076 | dB | fast_hot_low | -2.2076 | -1.1776 | met on the schematic |
| 2.44 GHz tone gain in a transient from power-up | at least 12 | 13.939 | dB | fast_hot_low | 13.939 | 14.605 | met on the schematic |
| common-mode output, peak to peak, 245 to 250 ns after the supply ramp | at most 1 | 0.27534 | mV | fast_hot_high | 0.19527 | 0.27534 | met on the schematic |
| trim code chosen at 27 C and 1.20 V | no limit | 7 |  | slow_cold_high | 6 | 11 | measured on the schematic (stretch) |
| vdd supply current 2 us after pwrdn rises, the reference on its own supply | at most 1 | 1.9074 | uA | fast_hot_high | 0.0047887 | 1.9074 | missed on the schematic |
| wake-up from pwrdn falling to the tone gain within 0.5 dB and the output level within 10 mV | at most 500 | 133.84 | ns | slow_cold_high | 101.84 | 133.84 | met on the schematic |
| iref pin in power-down with the reference on, its least distance to either rail | at least 0 | 0.0056271 | V | fast_slow_passives | 0.0056271 | 0.0098372 | met on the schematic |
