# Trimmed gain over corners and mismatch draws

skirl_core extracted from its layout, the other blocks schematic, from the trim bench with 20 fixed-seed mismatch draws at each corner (`make trimmed`).

- typ: `signoff sim signoff/skirl.toml trim --corner typ --samples 20 --out build/signoff/trimmed_typ`
- slow_hot: `signoff sim signoff/skirl.toml trim --corner slow_hot --samples 20 --out build/signoff/trimmed_slow_hot`
- slow_cold: `signoff sim signoff/skirl.toml trim --corner slow_cold --samples 20 --out build/signoff/trimmed_slow_cold`
- fast_cold: `signoff sim signoff/skirl.toml trim --corner fast_cold --samples 20 --out build/signoff/trimmed_fast_cold`

| corner | draw | trim code | gain at code 8 (dB) | trimmed gain (dB) |
|---|---|---|---|---|
| typ | 1 | 6 | 14.762 | 14.382 |
| typ | 2 | 7 | 14.548 | 14.358 |
| typ | 3 | 7 | 14.467 | 14.321 |
| typ | 4 | 6 | 14.748 | 14.313 |
| typ | 5 | 6 | 14.694 | 14.428 |
| typ | 6 | 6 | 14.790 | 14.345 |
| typ | 7 | 5 | 14.841 | 14.291 |
| typ | 8 | 7 | 14.574 | 14.365 |
| typ | 9 | 5 | 14.797 | 14.272 |
| typ | 10 | 6 | 14.719 | 14.387 |
| typ | 11 | 7 | 14.603 | 14.439 |
| typ | 12 | 5 | 14.804 | 14.316 |
| typ | 13 | 7 | 14.560 | 14.399 |
| typ | 14 | 5 | 14.857 | 14.254 |
| typ | 15 | 6 | 14.695 | 14.287 |
| typ | 16 | 6 | 14.633 | 14.174 |
| typ | 17 | 6 | 14.731 | 14.449 |
| typ | 18 | 6 | 14.692 | 14.367 |
| typ | 19 | 6 | 14.661 | 14.282 |
| typ | 20 | 7 | 14.566 | 14.432 |
| slow_hot | 1 | 8 | 13.639 | 13.639 |
| slow_hot | 2 | 10 | 13.428 | 13.777 |
| slow_hot | 3 | 10 | 13.344 | 13.694 |
| slow_hot | 4 | 8 | 13.603 | 13.603 |
| slow_hot | 5 | 9 | 13.559 | 13.737 |
| slow_hot | 6 | 8 | 13.641 | 13.641 |
| slow_hot | 7 | 8 | 13.704 | 13.704 |
| slow_hot | 8 | 9 | 13.445 | 13.627 |
| slow_hot | 9 | 8 | 13.631 | 13.631 |
| slow_hot | 10 | 9 | 13.566 | 13.735 |
| slow_hot | 11 | 9 | 13.463 | 13.633 |
| slow_hot | 12 | 8 | 13.633 | 13.633 |
| slow_hot | 13 | 10 | 13.415 | 13.737 |
| slow_hot | 14 | 8 | 13.710 | 13.710 |
| slow_hot | 15 | 9 | 13.555 | 13.736 |
| slow_hot | 16 | 9 | 13.481 | 13.655 |
| slow_hot | 17 | 8 | 13.582 | 13.582 |
| slow_hot | 18 | 9 | 13.536 | 13.716 |
| slow_hot | 19 | 9 | 13.519 | 13.693 |
| slow_hot | 20 | 9 | 13.419 | 13.613 |
| slow_cold | 1 | 8 | 14.188 | 14.188 |
| slow_cold | 2 | 10 | 13.954 | 14.287 |
| slow_cold | 3 | 10 | 13.822 | 14.156 |
| slow_cold | 4 | 8 | 14.161 | 14.161 |
| slow_cold | 5 | 9 | 14.098 | 14.267 |
| slow_cold | 6 | 8 | 14.231 | 14.231 |
| slow_cold | 7 | 8 | 14.286 | 14.286 |
| slow_cold | 8 | 9 | 13.961 | 14.133 |
| slow_cold | 9 | 8 | 14.258 | 14.258 |
| slow_cold | 10 | 9 | 14.121 | 14.275 |
| slow_cold | 11 | 9 | 13.981 | 14.137 |
| slow_cold | 12 | 8 | 14.254 | 14.254 |
| slow_cold | 13 | 10 | 13.957 | 14.251 |
| slow_cold | 14 | 8 | 14.291 | 14.291 |
| slow_cold | 15 | 9 | 14.086 | 14.259 |
| slow_cold | 16 | 9 | 14.056 | 14.217 |
| slow_cold | 17 | 8 | 14.152 | 14.152 |
| slow_cold | 18 | 9 | 14.127 | 14.296 |
| slow_cold | 19 | 9 | 14.079 | 14.241 |
| slow_cold | 20 | 9 | 13.983 | 14.172 |
| fast_cold | 1 | 7 | 14.475 | 14.299 |
| fast_cold | 2 | 9 | 14.251 | 14.410 |
| fast_cold | 3 | 9 | 14.162 | 14.330 |
| fast_cold | 4 | 7 | 14.475 | 14.237 |
| fast_cold | 5 | 8 | 14.414 | 14.414 |
| fast_cold | 6 | 7 | 14.529 | 14.266 |
| fast_cold | 7 | 7 | 14.568 | 14.395 |
| fast_cold | 8 | 9 | 14.282 | 14.432 |
| fast_cold | 9 | 7 | 14.553 | 14.429 |
| fast_cold | 10 | 8 | 14.452 | 14.452 |
| fast_cold | 11 | 8 | 14.323 | 14.323 |
| fast_cold | 12 | 7 | 14.564 | 14.471 |
| fast_cold | 13 | 9 | 14.296 | 14.432 |
| fast_cold | 14 | 7 | 14.589 | 14.386 |
| fast_cold | 15 | 8 | 14.418 | 14.418 |
| fast_cold | 16 | 8 | 14.375 | 14.375 |
| fast_cold | 17 | 8 | 14.467 | 14.467 |
| fast_cold | 18 | 8 | 14.440 | 14.440 |
| fast_cold | 19 | 8 | 14.390 | 14.390 |
| fast_cold | 20 | 9 | 14.300 | 14.466 |
