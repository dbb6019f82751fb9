# Layout cost of the key figures

Made on 2026-12-24 at commit 35d6331, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

Each figure at the corners where signoff/skirl.toml judges it, from `signoff sim` of its bench on the schematics (with --schematic) and on The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic (without it), both from the same tree (`make layout-cost`). The trim bench runs without mismatch draws (--samples 0), so the trimmed gain is that of the nominal device at each corner.

| figure | corner | schematic | extracted | extracted - schematic |
|---|---|---|---|---|
| gain (dB) | typ | 14.39 | 14.29 | -0.09 |
| gain (dB) | slow_hot | 13.70 | 13.59 | -0.11 |
| gain (dB) | slow_cold | 13.95 | 14.09 | +0.14 |
| gain (dB) | fast_cold | 14.45 | 14.37 | -0.08 |
| gain at 2.40 GHz (dB) | typ | 14.13 | 14.36 | +0.23 |
| gain at 2.40 GHz (dB) | slow_hot | 13.75 | 13.99 | +0.24 |
| gain at 2.40 GHz (dB) | slow_cold | 13.97 | 14.39 | +0.42 |
| gain at 2.40 GHz (dB) | fast_cold | 14.13 | 14.21 | +0.08 |
| gain at 2.48 GHz (dB) | typ | 14.53 | 14.10 | -0.43 |
| gain at 2.48 GHz (dB) | slow_hot | 13.48 | 13.10 | -0.38 |
| gain at 2.48 GHz (dB) | slow_cold | 13.81 | 13.70 | -0.10 |
| gain at 2.48 GHz (dB) | fast_cold | 14.72 | 14.43 | -0.28 |
| S11 (dB) | typ | -21.64 | -20.59 | +1.05 |
| S11 (dB) | slow_hot | -22.15 | -27.53 | -5.38 |
| S11 (dB) | slow_cold | -20.69 | -17.06 | +3.63 |
| S11 (dB) | fast_cold | -13.28 | -14.03 | -0.75 |
| mu | typ | 1.662 | 1.603 | -0.059 |
| mu | slow_hot | 1.622 | 1.565 | -0.057 |
| mu | slow_cold | 1.767 | 1.698 | -0.069 |
| mu | fast_cold | 1.711 | 1.653 | -0.058 |
| NF (dB) | slow_hot | 6.06 | 5.77 | -0.29 |
| IIP3 (dBm) | typ | -2.51 | -4.06 | -1.55 |
| IIP3 (dBm) | slow_hot | -2.81 | -4.43 | -1.63 |
| IIP3 (dBm) | slow_cold | -1.25 | -3.18 | -1.93 |
| IIP3 (dBm) | fast_cold | -1.71 | -3.22 | -1.51 |
| trimmed gain (dB) | typ | 14.39 | 14.29 | -0.09 |
| trimmed gain (dB) | slow_hot | 13.70 | 13.59 | -0.11 |
| trimmed gain (dB) | slow_cold | 13.95 | 14.09 | +0.14 |
| trimmed gain (dB) | fast_cold | 14.45 | 14.37 | -0.08 |
| power (mW) | typ | 3.117 | 3.215 | +0.098 |
| power (mW) | fast_cold | 4.451 | 4.122 | -0.329 |

Rows missed in these runs:

- schematic: row nf_margin, missed on the schematic: 6.062853 dB (at most 5.8) at slow_hot
- schematic: row power_aim, missed on the schematic: 4.450686 mW (at most 3.3) at fast_cold; 2 values from 3.1172 to 4.4507, 1 outside
- extracted: row power_aim, missed on the schematic: 4.122129 mW (at most 3.3) at fast_cold; 2 values from 3.2154 to 4.1221, 1 outside

Commands:

- `signoff sim signoff/skirl.toml gain --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/signoff/layout_cost/schematic_gain --schematic`
- `signoff sim signoff/skirl.toml gain --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/signoff/layout_cost/extracted_gain`
- `signoff sim signoff/skirl.toml sparam --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/signoff/layout_cost/schematic_sparam --schematic`
- `signoff sim signoff/skirl.toml sparam --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/signoff/layout_cost/extracted_sparam`
- `signoff sim signoff/skirl.toml noise --corner slow_hot --samples 0 -j 2 --out build/signoff/layout_cost/schematic_noise --schematic`
- `signoff sim signoff/skirl.toml noise --corner slow_hot --samples 0 -j 2 --out build/signoff/layout_cost/extracted_noise`
- `signoff sim signoff/skirl.toml twotone --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/signoff/layout_cost/schematic_twotone --schematic`
- `signoff sim signoff/skirl.toml twotone --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/signoff/layout_cost/extracted_twotone`
- `signoff sim signoff/skirl.toml trim --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/signoff/layout_cost/schematic_trim --schematic`
- `signoff sim signoff/skirl.toml trim --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2 --out build/signoff/layout_cost/extracted_trim`
- `signoff sim signoff/skirl.toml tone --corner typ,fast_cold --samples 0 -j 2 --out build/signoff/layout_cost/schematic_tone --schematic`
- `signoff sim signoff/skirl.toml tone --corner typ,fast_cold --samples 0 -j 2 --out build/signoff/layout_cost/extracted_tone`
