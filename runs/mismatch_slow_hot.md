# Trimmed gain over 300 mismatch draws at slow_hot

skirl_core extracted from its layout, the other blocks schematic, from `signoff sim signoff/skirl.toml trim --corner slow_hot --samples 300` (`make mismatch`).

| figure | least | mean | greatest | sigma |
|---|---|---|---|---|
| trimmed gain (dB) | 13.471 | 13.669 | 13.803 | 0.057 |
| gain at code 8 (dB) | 13.204 | 13.540 | 13.758 | 0.094 |

300 of 300 draws lie within 13 to 15 dB.
