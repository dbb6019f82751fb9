# Buffer current against noise figure and trim code

Written from runs made before commit e8cd787, where this record first appears, on 2026-12-24. The kit's and the tools' versions of those runs were not written down; the machine that renews the other records holds ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 and signoff 1.6c, and the kit ihp-sg13g2 whose model and rule files hash to 04ef5895236b.

Scratch runs made while the buffer was changed from a 0.94 mA plain follower to the present one. Each row is one buffer, simulated in copies of the gain, buffer and noise decks (as `signoff sim` writes them) with skirl_core from the extraction of the layout before the power-down switches (its pwrdn port added, the switches absent), and the tank and buffer as schematics. The decks and the script that swapped the buffer in are not kept, so this record was typed from their output. Each coupling capacitor is a square cap_cmim of the side given, from the opposite drain to the sink gate, and each sink gate is fed from vbuf through rhigh of 0.5 x 30 um.

| buffer | current a side, typ (mA) | Ct side (um) | damping | buffer gain typ / slow_hot (dB) | codes typ / slow_hot / fast_cold | NF slow_hot (dB) | gain at 2.48 GHz, slow_hot (dB) |
|---|---|---|---|---|---|---|---|
| plain, 80 um followers, 40 um sinks (the landed design) | 0.940 | 18.6 | as landed | -1.71 / -1.80 | 6 / 8 / 9 | 5.60 | 13.29 |
| plain, 80 um followers, 19 um sinks | 0.449 | 18.6 | as landed | -2.14 / -2.23 | 8 / 10 / - | 5.73 | 13.20 |
| push-pull, 80 um followers, 21 um sinks, 14 um coupling | 0.504 | 18.6 | as landed | 0.61 / 0.30 | 0 / 3 / - | - | 12.45 |
| push-pull, 60 um followers, 12 um sinks, 14 um coupling | 0.296 | 17.8 | 0.65 of landed | 0.00 / -0.36 | 7 / 5 / 12 | 6.33 | 13.06 |
| push-pull, 80 um followers, 19 um sinks, 6 um coupling | 0.449 | 18.6 | as landed | -0.83 / -0.97 | 3 / 6 / - | 5.89 | 12.85 |
| push-pull, 80 um followers, 19 um sinks, 4 um coupling, 30 ohm stoppers (taken) | 0.449 | 18.6 | as landed | -1.49 / -1.58 | 5 / 8 / 7 | 5.73 | 13.00 |

The noise figure at slow_hot is set by the pair current that the trim chooses there (5.87, 5.60 and 5.39 dB at codes 5, 8 and 11 with the landed buffer) and by the tank's loss, because the gain of the whole macro is fixed at 14 dB by the trim. A full push-pull buffer gains 2 dB or more at half the current. That gain must then be taken back either by a lower code, which raises the pair's share of the noise, or by heavier damping, which raises the tank's share (0.65 of the landed damping gave 6.05 dB at code 8). The buffer that was taken keeps the landed buffer's gain and codes with a coupling of about 25 fF, so that only its own noise at half the current moves the noise figure.

The taken buffer's figures with the extracted core of this commit, and the trim aim of 14.35 dB that its drift to slow_hot called for, are in the whole run of the README.
