# Trimmed gain over corners and mismatch draws

Made on 2026-12-24 at commit ef7cb42 with uncommitted changes, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, from the trim bench with 20 fixed-seed mismatch draws at each corner (`make trimmed`).

- typ: `signoff sim signoff/skirl.toml trim --corner typ --samples 20 --out build/signoff/trimmed_typ`
- slow_hot: `signoff sim signoff/skirl.toml trim --corner slow_hot --samples 20 --out build/signoff/trimmed_slow_hot`
- slow_cold: `signoff sim signoff/skirl.toml trim --corner slow_cold --samples 20 --out build/signoff/trimmed_slow_cold`
- fast_cold: `signoff sim signoff/skirl.toml trim --corner fast_cold --samples 20 --out build/signoff/trimmed_fast_cold`

| corner | draw | trim code | gain at code 8 (dB) | trimmed gain (dB) |
|---|---|---|---|---|
| typ | 1 | 7 | 14.501 | 14.333 |
| typ | 2 | 7 | 14.579 | 14.433 |
| typ | 3 | 6 | 14.676 | 14.343 |
| typ | 4 | 7 | 14.491 | 14.327 |
| typ | 5 | 5 | 14.801 | 14.342 |
| typ | 6 | 6 | 14.762 | 14.322 |
| typ | 7 | 6 | 14.662 | 14.283 |
| typ | 8 | 6 | 14.689 | 14.338 |
| typ | 9 | 6 | 14.643 | 14.289 |
| typ | 10 | 7 | 14.494 | 14.291 |
| typ | 11 | 8 | 14.336 | 14.336 |
| typ | 12 | 6 | 14.618 | 14.239 |
| typ | 13 | 7 | 14.554 | 14.427 |
| typ | 14 | 6 | 14.663 | 14.328 |
| typ | 15 | 6 | 14.746 | 14.473 |
| typ | 16 | 6 | 14.685 | 14.297 |
| typ | 17 | 5 | 14.786 | 14.229 |
| typ | 18 | 7 | 14.595 | 14.444 |
| typ | 19 | 6 | 14.686 | 14.400 |
| typ | 20 | 6 | 14.618 | 14.287 |
| slow_hot | 1 | 8 | 13.625 | 13.625 |
| slow_hot | 2 | 8 | 13.710 | 13.710 |
| slow_hot | 3 | 7 | 13.801 | 13.622 |
| slow_hot | 4 | 8 | 13.616 | 13.616 |
| slow_hot | 5 | 7 | 13.920 | 13.808 |
| slow_hot | 6 | 7 | 13.896 | 13.618 |
| slow_hot | 7 | 7 | 13.784 | 13.577 |
| slow_hot | 8 | 7 | 13.822 | 13.627 |
| slow_hot | 9 | 7 | 13.755 | 13.542 |
| slow_hot | 10 | 8 | 13.641 | 13.641 |
| slow_hot | 11 | 9 | 13.475 | 13.644 |
| slow_hot | 12 | 8 | 13.733 | 13.733 |
| slow_hot | 13 | 8 | 13.682 | 13.682 |
| slow_hot | 14 | 7 | 13.794 | 13.613 |
| slow_hot | 15 | 7 | 13.877 | 13.741 |
| slow_hot | 16 | 7 | 13.821 | 13.610 |
| slow_hot | 17 | 7 | 13.888 | 13.689 |
| slow_hot | 18 | 8 | 13.712 | 13.712 |
| slow_hot | 19 | 7 | 13.810 | 13.677 |
| slow_hot | 20 | 7 | 13.770 | 13.604 |
| slow_cold | 1 | 8 | 14.111 | 14.111 |
| slow_cold | 2 | 8 | 14.187 | 14.187 |
| slow_cold | 3 | 7 | 14.294 | 14.129 |
| slow_cold | 4 | 8 | 14.110 | 14.110 |
| slow_cold | 5 | 7 | 14.427 | 14.354 |
| slow_cold | 6 | 7 | 14.384 | 14.081 |
| slow_cold | 7 | 7 | 14.284 | 14.080 |
| slow_cold | 8 | 7 | 14.292 | 14.104 |
| slow_cold | 9 | 7 | 14.303 | 14.090 |
| slow_cold | 10 | 8 | 14.066 | 14.066 |
| slow_cold | 11 | 9 | 13.903 | 14.060 |
| slow_cold | 12 | 8 | 14.255 | 14.255 |
| slow_cold | 13 | 8 | 14.139 | 14.139 |
| slow_cold | 14 | 7 | 14.287 | 14.117 |
| slow_cold | 15 | 7 | 14.379 | 14.271 |
| slow_cold | 16 | 7 | 14.284 | 14.075 |
| slow_cold | 17 | 7 | 14.436 | 14.243 |
| slow_cold | 18 | 8 | 14.234 | 14.234 |
| slow_cold | 19 | 7 | 14.350 | 14.244 |
| slow_cold | 20 | 7 | 14.235 | 14.082 |
| fast_cold | 1 | 10 | 14.088 | 14.330 |
| fast_cold | 2 | 9 | 14.157 | 14.315 |
| fast_cold | 3 | 9 | 14.267 | 14.402 |
| fast_cold | 4 | 10 | 14.081 | 14.375 |
| fast_cold | 5 | 8 | 14.393 | 14.393 |
| fast_cold | 6 | 8 | 14.341 | 14.341 |
| fast_cold | 7 | 9 | 14.262 | 14.410 |
| fast_cold | 8 | 9 | 14.264 | 14.399 |
| fast_cold | 9 | 9 | 14.246 | 14.363 |
| fast_cold | 10 | 10 | 14.053 | 14.318 |
| fast_cold | 11 | 11 | 13.902 | 14.318 |
| fast_cold | 12 | 9 | 14.214 | 14.333 |
| fast_cold | 13 | 10 | 14.134 | 14.422 |
| fast_cold | 14 | 9 | 14.253 | 14.386 |
| fast_cold | 15 | 8 | 14.327 | 14.327 |
| fast_cold | 16 | 9 | 14.254 | 14.408 |
| fast_cold | 17 | 8 | 14.399 | 14.399 |
| fast_cold | 18 | 9 | 14.194 | 14.353 |
| fast_cold | 19 | 9 | 14.285 | 14.424 |
| fast_cold | 20 | 9 | 14.186 | 14.332 |
