# Supply current against trim code

Made on 2026-12-24 at commit ef7cb42 with uncommitted changes, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, from `signoff sim signoff/skirl.toml current --out build/signoff/current` (`make current`), the operating point at each code with the corner's own supply and temperature, the 20 uA reference included.

| code | typ (mA) | slow_hot (mA) | slow_cold (mA) | fast_cold (mA) |
|---|---|---|---|---|
| 0 | 2.177 | 2.013 | 1.951 | 2.347 |
| 1 | 2.263 | 2.095 | 2.025 | 2.436 |
| 2 | 2.348 | 2.174 | 2.098 | 2.524 |
| 3 | 2.432 | 2.254 | 2.171 | 2.611 |
| 4 | 2.515 | 2.333 | 2.242 | 2.697 |
| 5 | 2.598 | 2.412 | 2.314 | 2.784 |
| 6 | 2.680 | 2.489 | 2.384 | 2.869 |
| 7 | 2.762 | 2.566 | 2.455 | 2.954 |
| 8 | 2.843 | 2.643 | 2.525 | 3.038 |
| 9 | 2.924 | 2.719 | 2.595 | 3.123 |
| 10 | 3.004 | 2.792 | 2.663 | 3.206 |
| 11 | 3.084 | 2.866 | 2.731 | 3.289 |
| 12 | 3.163 | 2.938 | 2.799 | 3.371 |
| 13 | 3.242 | 3.009 | 2.867 | 3.454 |
| 14 | 3.320 | 3.078 | 2.933 | 3.535 |
| 15 | 3.398 | 3.146 | 2.999 | 3.617 |
