# Trimmed gain over 300 mismatch draws at slow_hot

Made on 2026-12-24 at commit ef7cb42 with uncommitted changes, kit ihp-sg13g2 (no revision stated; its 72 model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12), signoff 1.6c.

The drawn macro (core, tank and buffer) extracted from its layout, the coils, lead resistors and outside wire loads of the top level schematic, from `signoff sim signoff/skirl.toml trim --corner slow_hot --samples 300` (`make mismatch`).

| figure | least | mean | greatest | sigma |
|---|---|---|---|---|
| trimmed gain (dB) | 13.471 | 13.661 | 13.808 | 0.063 |
| gain at code 8 (dB) | 13.466 | 13.759 | 14.026 | 0.102 |

300 of 300 draws lie within 13 to 15 dB.
