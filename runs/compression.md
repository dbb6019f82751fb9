# Compression at typ

Made on 2026-12-25 at commit e75d29a with uncommitted changes, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, from `signoff sim signoff/skirl.toml compression --corner typ --out build/signoff/compression` (`make compression`), benches/compression.sp: one tone at -30 dBm, then four levels 2 dB apart about the mode's 1 dB point, each held 100 ns, then 0 dBm held 150 ns, each read over its last 25 cycles of the tone (10.2 ns). The last column is the gain's change from the 25 cycles before, which shows that the level was read settled. The gains are those of the fundamental from the port, the gate-source swing is the fundamental's amplitude on one pair device, and the peak voltages and the output swing (half the excursion about the window's mean, a side) include the harmonics.

## Normal mode

| input (dBm) | gain (dB) | drain gain (dB) | gate-source swing (V) | peak V_DS (V) | peak V_DG (V) | output swing (V) | gain change over the last window (dB) |
|---|---|---|---|---|---|---|---|
| -30 | 14.39 | 16.15 | 0.02362 | 1.04 | 0.5653 | 0.03522 | 0.001552 |
| -16 | 13.89 | 16.02 | 0.1189 | 1.177 | 0.7522 | 0.17 | 0.002147 |
| -14 | 13.46 | 15.93 | 0.1504 | 1.218 | 0.8101 | 0.2063 | 0.001323 |
| -12 | 12.74 | 15.74 | 0.1908 | 1.265 | 0.8793 | 0.243 | 0.0005566 |
| -10 | 11.73 | 15.33 | 0.2435 | 1.311 | 0.956 | 0.2764 | 0.0007711 |
| 0 | 3.834 | 9.456 | 0.9285 | 1.26 | 1.37 | 0.3859 | 0.0026 |

## Low-gain mode

| input (dBm) | gain (dB) | drain gain (dB) | gate-source swing (V) | peak V_DS (V) | peak V_DG (V) | output swing (V) | gain change over the last window (dB) |
|---|---|---|---|---|---|---|---|
| -30 | 2.197 | 3.941 | 0.02366 | 1.008 | 0.5336 | 0.008786 | 0.001315 |
| -12 | 1.798 | 3.537 | 0.1929 | 1.018 | 0.6371 | 0.06861 | 0.003499 |
| -10 | 1.541 | 3.274 | 0.2473 | 1.017 | 0.6651 | 0.08541 | 0.00195 |
| -8 | 1.09 | 2.812 | 0.3207 | 1.012 | 0.6986 | 0.1053 | 0.002478 |
| -6 | 0.4361 | 2.142 | 0.4205 | 1.002 | 0.7389 | 0.1281 | 0.0004664 |
| 0 | -1.716 | 0.1017 | 0.934 | 0.9848 | 0.9269 | 0.2208 | 0.00327 |
