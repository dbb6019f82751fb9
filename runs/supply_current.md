# Supply current against trim code

skirl_core extracted from its layout, the other blocks schematic, from `signoff sim signoff/skirl.toml current --out build/signoff/current` (`make current`), the operating point at each code with the corner's own supply and temperature, the 20 uA reference included.

| code | typ (mA) | slow_hot (mA) | slow_cold (mA) | fast_cold (mA) |
|---|---|---|---|---|
| 0 | 3.159 | 2.895 | 2.899 | 3.439 |
| 1 | 3.245 | 2.977 | 2.973 | 3.528 |
| 2 | 3.329 | 3.056 | 3.045 | 3.616 |
| 3 | 3.413 | 3.136 | 3.117 | 3.703 |
| 4 | 3.496 | 3.215 | 3.189 | 3.789 |
| 5 | 3.579 | 3.294 | 3.260 | 3.875 |
| 6 | 3.661 | 3.370 | 3.330 | 3.960 |
| 7 | 3.743 | 3.448 | 3.401 | 4.045 |
| 8 | 3.824 | 3.524 | 3.471 | 4.130 |
| 9 | 3.905 | 3.600 | 3.541 | 4.214 |
| 10 | 3.984 | 3.673 | 3.609 | 4.297 |
| 11 | 4.064 | 3.747 | 3.677 | 4.380 |
| 12 | 4.143 | 3.819 | 3.744 | 4.462 |
| 13 | 4.222 | 3.890 | 3.812 | 4.544 |
| 14 | 4.300 | 3.958 | 3.878 | 4.626 |
| 15 | 4.378 | 4.026 | 3.945 | 4.707 |
