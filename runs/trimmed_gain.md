# Trimmed gain over corners and mismatch draws

skirl_core extracted from its layout, the other blocks schematic, from the trim bench with 20 fixed-seed mismatch draws at each corner (`make trimmed`).

- typ: `signoff sim signoff/skirl.toml trim --corner typ --samples 20 --out build/signoff/trimmed_typ`
- slow_hot: `signoff sim signoff/skirl.toml trim --corner slow_hot --samples 20 --out build/signoff/trimmed_slow_hot`
- slow_cold: `signoff sim signoff/skirl.toml trim --corner slow_cold --samples 20 --out build/signoff/trimmed_slow_cold`
- fast_cold: `signoff sim signoff/skirl.toml trim --corner fast_cold --samples 20 --out build/signoff/trimmed_fast_cold`

| corner | draw | trim code | gain at code 8 (dB) | trimmed gain (dB) |
|---|---|---|---|---|
| typ | 1 | 6 | 14.594 | 14.272 |
| typ | 2 | 6 | 14.592 | 14.201 |
| typ | 3 | 7 | 14.368 | 14.170 |
| typ | 4 | 6 | 14.561 | 14.220 |
| typ | 5 | 7 | 14.363 | 14.230 |
| typ | 6 | 6 | 14.501 | 14.194 |
| typ | 7 | 6 | 14.629 | 14.326 |
| typ | 8 | 6 | 14.462 | 14.137 |
| typ | 9 | 6 | 14.543 | 14.098 |
| typ | 10 | 6 | 14.542 | 14.287 |
| typ | 11 | 6 | 14.600 | 14.259 |
| typ | 12 | 6 | 14.558 | 14.284 |
| typ | 13 | 7 | 14.436 | 14.273 |
| typ | 14 | 6 | 14.549 | 14.228 |
| typ | 15 | 6 | 14.544 | 14.227 |
| typ | 16 | 7 | 14.357 | 14.182 |
| typ | 17 | 7 | 14.325 | 14.113 |
| typ | 18 | 7 | 14.449 | 14.282 |
| typ | 19 | 6 | 14.475 | 14.130 |
| typ | 20 | 6 | 14.558 | 14.181 |
| slow_hot | 1 | 7 | 13.803 | 13.634 |
| slow_hot | 2 | 7 | 13.803 | 13.575 |
| slow_hot | 3 | 9 | 13.604 | 13.769 |
| slow_hot | 4 | 7 | 13.774 | 13.587 |
| slow_hot | 5 | 9 | 13.595 | 13.771 |
| slow_hot | 6 | 8 | 13.730 | 13.730 |
| slow_hot | 7 | 7 | 13.830 | 13.713 |
| slow_hot | 8 | 8 | 13.700 | 13.700 |
| slow_hot | 9 | 7 | 13.784 | 13.523 |
| slow_hot | 10 | 7 | 13.763 | 13.675 |
| slow_hot | 11 | 7 | 13.809 | 13.622 |
| slow_hot | 12 | 7 | 13.772 | 13.646 |
| slow_hot | 13 | 8 | 13.648 | 13.648 |
| slow_hot | 14 | 7 | 13.783 | 13.619 |
| slow_hot | 15 | 7 | 13.758 | 13.587 |
| slow_hot | 16 | 9 | 13.591 | 13.761 |
| slow_hot | 17 | 9 | 13.544 | 13.717 |
| slow_hot | 18 | 8 | 13.695 | 13.695 |
| slow_hot | 19 | 8 | 13.697 | 13.697 |
| slow_hot | 20 | 7 | 13.773 | 13.559 |
| slow_cold | 1 | 7 | 14.025 | 13.877 |
| slow_cold | 2 | 7 | 14.030 | 13.798 |
| slow_cold | 3 | 9 | 13.758 | 13.911 |
| slow_cold | 4 | 7 | 14.005 | 13.832 |
| slow_cold | 5 | 9 | 13.751 | 13.919 |
| slow_cold | 6 | 8 | 13.905 | 13.905 |
| slow_cold | 7 | 7 | 14.092 | 14.010 |
| slow_cold | 8 | 8 | 13.861 | 13.861 |
| slow_cold | 9 | 7 | 13.973 | 13.691 |
| slow_cold | 10 | 7 | 13.970 | 13.932 |
| slow_cold | 11 | 7 | 14.024 | 13.846 |
| slow_cold | 12 | 7 | 13.988 | 13.896 |
| slow_cold | 13 | 8 | 13.855 | 13.855 |
| slow_cold | 14 | 7 | 13.988 | 13.842 |
| slow_cold | 15 | 7 | 13.977 | 13.823 |
| slow_cold | 16 | 9 | 13.729 | 13.889 |
| slow_cold | 17 | 9 | 13.710 | 13.873 |
| slow_cold | 18 | 8 | 13.841 | 13.841 |
| slow_cold | 19 | 8 | 13.868 | 13.868 |
| slow_cold | 20 | 7 | 13.965 | 13.748 |
| fast_cold | 1 | 8 | 14.055 | 14.055 |
| fast_cold | 2 | 8 | 14.058 | 14.058 |
| fast_cold | 3 | 10 | 13.801 | 14.090 |
| fast_cold | 4 | 9 | 14.027 | 14.164 |
| fast_cold | 5 | 10 | 13.798 | 14.085 |
| fast_cold | 6 | 9 | 13.943 | 14.093 |
| fast_cold | 7 | 8 | 14.104 | 14.104 |
| fast_cold | 8 | 9 | 13.892 | 14.039 |
| fast_cold | 9 | 9 | 13.978 | 14.127 |
| fast_cold | 10 | 9 | 13.990 | 14.154 |
| fast_cold | 11 | 8 | 14.056 | 14.056 |
| fast_cold | 12 | 9 | 14.018 | 14.156 |
| fast_cold | 13 | 9 | 13.905 | 14.047 |
| fast_cold | 14 | 9 | 13.992 | 14.132 |
| fast_cold | 15 | 9 | 14.008 | 14.139 |
| fast_cold | 16 | 10 | 13.791 | 14.049 |
| fast_cold | 17 | 10 | 13.774 | 14.043 |
| fast_cold | 18 | 9 | 13.873 | 14.026 |
| fast_cold | 19 | 9 | 13.917 | 14.064 |
| fast_cold | 20 | 9 | 14.004 | 14.143 |
