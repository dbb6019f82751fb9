# Corners at the crossings

skirl_core extracted from its layout, the other blocks schematic, from `signoff run runs/crossings.toml --only spec` (`make crossings`), which ended: SIGNOFF PARTIAL crossings (not signed off): 1 passed; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_fast_passives | ss | 1.08 V | 85 C | bcs |
| fast_slow_passives | ff | 1.32 V | -40 C | wcs |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain at 2.44 GHz at the trimmed code | at least 12 | 13.835 | dB | slow_fast_passives | 13.835 | 14.424 | met on the schematic |
| gain at the trimmed code, without mismatch, within 1 dB of 14 dB | at least 13, at most 15 | 14.424 | dB | slow_cold_high | 13.835 | 14.424 | met on the schematic |
| voltage gain at 2.40 GHz, the band's lower edge | at least 12 | 13.56 | dB | slow_fast_passives | 13.56 | 14.688 | met on the schematic |
| voltage gain at 2.48 GHz, the band's upper edge | at least 12 | 13.995 | dB | fast_slow_passives | 13.995 | 14.075 | met on the schematic |
| worst differential S11 from 2.40 to 2.48 GHz | at most -8 | -15.264 | dB | fast_slow_passives | -23.884 | -15.264 | met on the schematic |
| least differential mu-factor from 0.1 to 10 GHz | at least 1 | 1.9971 |  | fast_hot_low | 1.9971 | 2.514 | met on the schematic |
| least common-mode mu-factor from 0.1 to 10 GHz | at least 1 | 2.0309 |  | fast_hot_low | 2.0309 | 2.5659 | met on the schematic |
| noise figure at 2.44 GHz | at most 6.5 | 5.7445 | dB | slow_fast_passives | 4.3975 | 5.7445 | met on the schematic |
| replica gate vb below vdd at code 15 | at least 0.2 | 0.27774 | V | slow_fast_passives | 0.27774 | 0.58906 | met on the schematic |
| follower pair gain into the 150 fF gate loads | at least -2.6 | -1.9545 | dB | fast_hot_low | -1.9545 | -1.4121 | met on the schematic |
| 2.44 GHz tone gain in a transient from power-up | at least 12 | 13.854 | dB | slow_fast_passives | 13.854 | 14.374 | met on the schematic |
| common-mode output, peak to peak, 245 to 250 ns after the supply ramp | at most 1 | 0.05305 | mV | fast_hot_low | 0.042961 | 0.05305 | met on the schematic |
| trim code chosen at 27 C and 1.20 V | no limit | 8 |  | slow_cold_high | 6 | 11 | measured on the schematic (stretch) |
