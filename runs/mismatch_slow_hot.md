# Trimmed gain over 300 mismatch draws at slow_hot

skirl_core extracted from its layout, the other blocks schematic, from `signoff sim signoff/skirl.toml trim --corner slow_hot --samples 300` (`make mismatch`).

| figure | least | mean | greatest | sigma |
|---|---|---|---|---|
| trimmed gain (dB) | 13.523 | 13.672 | 13.824 | 0.060 |
| gain at code 8 (dB) | 13.475 | 13.724 | 13.975 | 0.081 |

300 of 300 draws lie within 13 to 15 dB.
