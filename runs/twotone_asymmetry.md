# Two-tone product asymmetry at typ

Written from runs made before commit b4342f0, where this record first appears, on 2026-12-24. The kit's and the tools' versions of those runs were not written down; the machine that renews the other records holds ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 and signoff 1.6c, and the kit ihp-sg13g2 whose model and rule files hash to 04ef5895236b.

On the schematic at typ the two-tone bench (`signoff sim signoff/skirl.toml twotone --corner typ --schematic`, trim code 6) gives a product at 2f1-f2 (2.43 GHz) of -79.66 dBm and one at 2f2-f1 (2.46 GHz) of -86.85 dBm, 7.2 dB apart. The runs below look for the cause. The circuit is that of the landed design before the power work (commit 3ef680e), with its plain follower buffer at 0.94 mA a side. These are schematic runs at typ on scratch copies of that bench's deck (run.sp and cells.spice), which are not kept. Each copy was run with ngspice and the sign-off's start-up file, and saves only the port, source, gate, drain and output nodes with vb, vbuf, iref and vdd. Every line was read with skirl.spectrum over the bench's coherent window from 250 to 450 ns, where 10 MHz falls on a bin. The unchanged copy reproduces the bench's figures to the last printed digit, and the trim step chose code 6 in every run.

Each scratch change is one of the following. A 1 uF ideal capacitor to ground was added on vb, on vbuf (the gate of both buffer sinks, since the buffer has no sink gate nodes of its own) or on iref. Each large capacitor starts at its node's baseline DC level through `.ic`, so the bias is unchanged (every DC level agreed with the baseline within 0.2 mV). The source common mode was shorted at 10 MHz with an ideal center-tapped coil across sp and sn (two 1 uH halves at k = 0.9999), its tap to ground through 20 nH and 1 uF. This gives about 1.3 ohm to the common mode at 10 MHz and about 0.6 kohm at the second harmonic, and 4 uH across the pair to the differential signal. Two equal resistors with a capacitor at their midpoint cannot do this, because their common-mode resistance would have to fall well below the few tens of ohms already at the source nodes, and would then load the differential input just as much. The same coil with its tap through a series 1 nH and 1.009 pF, tuned to 4.89 GHz, shorts the source common mode at the second harmonic only. The same 10 MHz short was also placed across the pair gates gp and gn, and across the outputs outp and outn. The last run shorts the sources and the outputs together.

| case | 2f1-f2 product (dBm) | 2f2-f1 product (dBm) | difference (dB) | IIP3 at 2f1-f2 (dBm) | IIP3 at 2f2-f1 (dBm) |
|---|---|---|---|---|---|
| baseline | -79.66 | -86.85 | 7.20 | 1.78 | 5.38 |
| vb held by 1 uF | -79.20 | -84.68 | 5.48 | 1.55 | 4.30 |
| vbuf held by 1 uF | -79.58 | -86.68 | 7.11 | 1.74 | 5.30 |
| iref held by 1 uF | -79.65 | -86.84 | 7.19 | 1.78 | 5.37 |
| source common mode shorted at 4.89 GHz | -80.04 | -87.48 | 7.44 | 1.98 | 5.70 |
| gate common mode shorted at 10 MHz | -80.24 | -82.56 | 2.32 | 2.08 | 3.24 |
| source common mode shorted at 10 MHz | -88.65 | -87.13 | -1.52 | 6.28 | 5.52 |
| output common mode shorted at 10 MHz | -85.11 | -83.22 | -1.89 | 4.51 | 3.57 |
| source and output common mode shorted at 10 MHz | -95.68 | -97.02 | 1.35 | 9.80 | 10.47 |

No change moved the tone gain by more than 0.01 dB. The lines in the baseline are listed below. The source and gate common modes are (sp + sn)/2 and (gp + gn)/2, and the gate-source common mode is their difference, the part that modulates the pair's current.

| node | DC level (V) | 10 MHz line (uV) | 4.89 GHz line (uV) |
|---|---|---|---|
| vb | 0.6585 | 102.8 | 1.7 |
| vbuf | 0.5360 | 3.4 | 23.0 |
| iref | 0.3532 | 0.003 | 0.01 |
| vdd | 1.1982 | 3.4 | 3.9 |
| source common mode | 0.1776 | 393.5 | 211.1 |
| gate common mode | 0.6585 | 305.6 | 197.5 |
| gate-source common mode | 0.4809 | 204.2 | 18.7 |
| drain common mode | 1.1896 | 39.3 | 292.1 |
| output common mode | 0.6036 | 289.5 | 500.9 |

The gate common mode follows the sources through the 1.2 pF cross-coupling capacitors against the 12 kohm gate feeds, whose common-mode corner (6 kohm against 2.4 pF) lies near 11 MHz. The 10 MHz gate-source common mode is therefore 0.52 of the source common mode, and it lags the inverted source common mode by 50 degrees. It lags by 43 degrees with vb held and by none with the gate common mode shorted.

The products split into terms when the complex output lines of the runs are subtracted. Each term's phase is referred to 2θ1 - θ2 or 2θ2 - θ1 of the output tones, so a term without memory has one phase at both products. The three terms add up to the baseline within 1.7 uV.

| term | 2f1-f2 (uV) | 2f1-f2 phase (deg) | 2f2-f1 (uV) | 2f2-f1 phase (deg) |
|---|---|---|---|---|
| baseline | 46.5 | -120 | 20.3 | 159 |
| source 10 MHz term (baseline less source short) | 32.4 | -133 | 31.4 | 121 |
| output 10 MHz term (baseline less output short) | 23.9 | -102 | 24.5 | -115 |
| rest (both shorted) | 7.4 | 49 | 6.3 | 21 |

The tank tilt was taken from an AC run of the same deck after its trim step, with the port driven and then with a differential current into the drains.

| frequency (GHz) | gain from the port (dB) | gain from the source emf (dB) | drain transimpedance (ohm) |
|---|---|---|---|
| 2.43 | 14.254 | 8.159 | 761.8 |
| 2.44 | 14.269 | 8.151 | 761.4 |
| 2.45 | 14.277 | 8.136 | 760.3 |
| 2.46 | 14.278 | 8.113 | 758.6 |

The tilt from 2.43 to 2.46 GHz is below 0.05 dB on every path, so it accounts for almost none of the 7.2 dB. The runs show a memory effect at the difference frequency in the core. The 10 MHz source common mode reaches the gates with a 50 degree lag through the cross-coupling capacitors and the gate feeds, and its mixing with the tones gives a term of equal size at both products but with mirrored phases. That term adds to the buffer's nearly memoryless 10 MHz term at 2f1-f2 and partly cancels it at 2f2-f1. A short of the source common mode at 10 MHz brings the products within 1.5 dB, while holding vbuf or iref or shorting the second harmonic at the sources changes their difference by less than 0.3 dB.
