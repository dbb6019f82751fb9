Design review
=============

The plan was reviewed against the specification before design work started, and reviewed again later for the production trim. Each finding below has the test or run that covers it and its result. Figures are from the schematic (no layout is drawn yet) and come from the whole ``signoff run signoff/skirl.toml`` recorded in the README, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - Gain chain 3.5 to 5 dB short at typ, code 8 (boost 1.4 to 1.5, a 5 nH tank at loaded Q 5, follower loss 2 to 2.6 dB).
     - high
     - Cc of 0.6 pF (about ten times Cgs), 7 nH tank damped to about 520 ohm, 0.7 to 0.8 mA per side.
     - The gain deck prints the step-ups. At typ the gate-source swing is 1.72 times the source swing, the drain is 16.1 dB above the source and the buffer loses 2.1 dB. Code-8 gain is 14.0 to 14.4 dB at typ over 20 draws, so the finding does not hold for this design. The 16-code sweep is in the code-sweep record under runs/.
   * - DR2
     - NF at slow_hot 6.6 to 7.9 dB once the tank, the buffer, the kit's gamma and 85 C are counted.
     - high
     - The noise is counted device by device in the noise bench. The follower gate stoppers were cut to about 90 ohm, and the damping was chosen so that the trim runs the pair near code 7 to 8.
     - The noise bench prints each device's share and checks that rsil, rppd and rhigh make noise (row poly_noise, met). NF is 6.07 dB at slow_hot against 6.5 dB. The finding held for the first cut (6.71 dB, see the design failures) and was fixed.
   * - DR3
     - Bias headroom at slow_hot on the top codes: vb within 0.2 V of vdd, replica pmos out of saturation.
     - medium
     - R1 of 220 ohm, a 32 um replica pmos at l = 0.5 um, headroom held by a project row.
     - The bias bench runs codes 0, 8 and 15 at every corner. Row vb_margin misses at slow_hot (0.18 V against 0.2 V), and the pair current at code 15 falls to 0.88 of its design value there. Listed in the pending list. The trim picks code 8 at slow_hot, where the margin is 0.29 V. Three attempts are recorded under runs/, the best at 0.199 V.
   * - DR4
     - A straight-line trim cannot follow the gain against code, which flattens at the top codes.
     - high
     - The rule uses a table of 16 offsets from code 8 (from the typical code sweep), held once in the trim step and read by the Python procedure. DAC with a base of 5 units and binary legs of 1, 2, 4 and 8.
     - A pytest holds the deck's rule and the Python rule to the same code on the product table and on a curved table. Trimmed gain is 13.11 to 14.13 dB over every corner and 20 draws (row trimmed_gain, met).
   * - DR5
     - The S-parameter deck's 50 ohm ports would read code-8 gain about 9 dB low and clamp the code.
     - high
     - The S-parameter deck trims a second macro placed in the gain fixture and sets its code on both copies. The supply is ``dc {vdd} pwl(...)``.
     - Rows code_gain, code_sparam, code_noise, code_twotone and code_tone print the code of each bench at each corner. They agree at every corner in the recorded run (code 7 at typ, code 8 at slow_hot and slow_cold, code 11 at fast_cold).
   * - DR6
     - Common-mode resonance of the drains near 7 to 9 GHz at fast_cold, which the differential mu cannot see.
     - high
     - The tank capacitance is split to vss from each drain, so the common mode resonates with the differential mode. Follower gate stoppers of about 90 ohm.
     - Row mu_cm (common-mode mu from the same four-port run) is 1.72 at worst (slow_hot). Row cm_decay holds the tone bench's common-mode output at 245 to 250 ns after the ramp below 1 mV peak to peak, and it is 0.10 mV at worst, against 19 to 38 mV just after the ramp. Both met, so no common-mode oscillation is seen.
   * - DR7
     - The buffer budget left out body effect, its junctions and its noise.
     - medium
     - 60 um followers, sinks at l = 1 um sized for 0.65 mA, the buffer's own line in the noise budget.
     - The buffer bench at every corner (row buffer_gain, gain into 150 fF): -1.79 to -2.18 dB, met. The sinks' gm is 0.7 to 0.9 of the followers' rather than 0.3, because the output level leaves no headroom for a lower gm, so the sinks' noise share is about 5 % of the output noise. NF meets its limit with it.
   * - T1
     - The trim was redone at each corner's supply and temperature, so drift after the production trim was never tested. A slow die trimmed at 27 C and 1.20 V gives less at 85 C and 1.08 V.
     - high
     - Every deck and the trim bench choose the code at 27 C and 1.20 V for the same process and mismatch draw, and hold it at the corner's supply and temperature. rsil damping gives the load a positive temperature coefficient against the fall of gm.
     - Row trimmed_gain with the held code: 13.13 dB at slow_hot and 13.11 dB at slow_cold at worst, so met with little margin. Rows gain, s11, nf, iip3 and mu also use the held code.
