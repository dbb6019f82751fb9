# Trimmed gain over 300 mismatch draws at slow_hot

Schematic, from `signoff sim signoff/skirl.toml trim --corner slow_hot --samples 300` (`make mismatch`).

| figure | least | mean | greatest | sigma |
|---|---|---|---|---|
| trimmed gain (dB) | 13.491 | 13.657 | 13.803 | 0.068 |
| gain at code 8 (dB) | 13.598 | 13.818 | 14.040 | 0.086 |

300 of 300 draws lie within 13 to 15 dB.
