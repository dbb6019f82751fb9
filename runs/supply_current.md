# Supply current against trim code

skirl_core extracted from its layout, the other blocks schematic, from `signoff sim signoff/skirl.toml current --out build/signoff/current` (`make current`), the operating point at each code with the corner's own supply and temperature, the 20 uA reference included.

| code | typ (mA) | slow_hot (mA) | slow_cold (mA) | fast_cold (mA) |
|---|---|---|---|---|
| 0 | 2.178 | 2.013 | 1.951 | 2.347 |
| 1 | 2.263 | 2.095 | 2.025 | 2.436 |
| 2 | 2.348 | 2.174 | 2.098 | 2.524 |
| 3 | 2.432 | 2.254 | 2.171 | 2.611 |
| 4 | 2.515 | 2.333 | 2.242 | 2.698 |
| 5 | 2.598 | 2.412 | 2.314 | 2.784 |
| 6 | 2.680 | 2.489 | 2.384 | 2.869 |
| 7 | 2.762 | 2.566 | 2.455 | 2.954 |
| 8 | 2.843 | 2.643 | 2.525 | 3.038 |
| 9 | 2.924 | 2.719 | 2.595 | 3.123 |
| 10 | 3.004 | 2.792 | 2.663 | 3.206 |
| 11 | 3.084 | 2.866 | 2.731 | 3.289 |
| 12 | 3.163 | 2.938 | 2.799 | 3.372 |
| 13 | 3.242 | 3.010 | 2.867 | 3.454 |
| 14 | 3.320 | 3.078 | 2.933 | 3.535 |
| 15 | 3.398 | 3.146 | 3.000 | 3.617 |
