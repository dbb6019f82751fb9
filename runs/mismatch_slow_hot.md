# Trimmed gain over 300 mismatch draws at slow_hot

Schematic, from `signoff sim signoff/skirl.toml trim --corner slow_hot --samples 300` (`make mismatch`).

| figure | least | mean | greatest | sigma |
|---|---|---|---|---|
| trimmed gain (dB) | 13.505 | 13.656 | 13.789 | 0.066 |
| gain at code 8 (dB) | 13.644 | 13.863 | 14.083 | 0.086 |

300 of 300 draws lie within 13 to 15 dB.
