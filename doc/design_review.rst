Design review
=============

The plan was reviewed against the specification before design work started, again for the production trim, then the first circuit was reviewed for margin (RV rows), and the changed bias scheme that answered it was reviewed before it was taken (B rows). Each finding below has the test or run that covers it and its result. Figures of the RV and B rows come from the whole ``signoff run signoff/skirl.toml`` recorded in the README, with skirl_core extracted from its layout and the other blocks as schematics, unless a row names another run. Rows DR1 to DR7 and T1 keep the schematic figures of the first circuit, where they say so.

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
     - The bias bench runs codes 0, 8 and 15 at every corner. Row vb_margin missed on the first circuit (0.18 V at slow_hot, three attempts under runs/) and is met since the change of RV2 and B1 (0.213 V).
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
     - The buffer bench at every corner (row buffer_gain, gain into 150 fF): -1.51 to -1.80 dB with the buffer of RV3. The sinks' gm is about 0.6 of the followers' rather than 0.3, because the output level leaves no headroom for a lower gm.
   * - T1
     - The trim was redone at each corner's supply and temperature, so drift after the production trim was never tested. A slow die trimmed at 27 C and 1.20 V gives less at 85 C and 1.08 V.
     - high
     - Every deck and the trim bench choose the code at 27 C and 1.20 V for the same process and mismatch draw, and hold it at the corner's supply and temperature. rsil damping gives the load a positive temperature coefficient against the fall of gm.
     - Row trimmed_gain with the held code: 13.13 dB at slow_hot and 13.11 dB at slow_cold at worst, so met with little margin. Rows gain, s11, nf, iip3 and mu also use the held code.
   * - RV1
     - Gain with the code held followed the supply at 3 dB/V at typ, because the pair current followed vdd (dac legs' drains at vdd minus the pmos diode's V_SG, pmos mirror at l = 0.5 um, pair at l = 0.13 um). One of 300 draws at slow_cold gave 12.999 dB.
     - high
     - A shared dac cascode whose gate comes from a side branch fed forward from iref, the pmos mirror at l = 1 um, the pair and replica at l = 0.2 um. The tank damping is part rsil and part rppd, so the gain with the code held moves about 0.25 dB over -40 to 85 C at typ. The trim table was renewed from the typical sweep by ``make table``, and the trim aims at 14.2 dB, the middle of the drift from the tester's conditions to the corners (-0.53 dB to slow_hot, -0.33 dB to slow_cold and -0.08 dB to fast_cold at code 8, runs/code_sweep.md).
     - ``make supply``: 13.89, 14.15 and 14.37 dB at 1.08, 1.20 and 1.32 V, 2.0 dB/V (runs/supply.md). Row trimmed_gain: 13.52 to 14.33 dB over every corner and 20 draws, inside the 13.4 to 14.6 dB aimed at. ``make mismatch``: 300 draws at slow_hot give 13.52 to 13.82 dB (runs/mismatch_slow_hot.md). The slope is cut by a third, not removed: the pmos mirror, the buffer current and the pair's own drain voltage still follow vdd.
   * - RV2
     - The trim span reached -3.3 and +1.4 dB from code 8 while the codes used lay between 7 and 11, and the replica pmos had no headroom on code 15 at slow_hot.
     - medium
     - A dac base of 12 units and binary legs of 1, 2, 4 and 8 units (a code-15 to code-0 current ratio of 2.25), so the span is -1.72 to +0.94 dB and the steps are 0.11 to 0.27 dB.
     - The code sweep (``make sweep``, runs/code_sweep.md). The benches choose codes 6 (typ), 8 (slow_hot, slow_cold) and 9 (fast_cold). Row vb_margin is met, 0.205 V at slow_hot on code 15 (runs/vb_margin.md).
   * - RV3
     - NF 6.07 dB at slow_hot left too little margin for a drawn core, with 40 % of the output noise from after the pair.
     - high
     - Followers at 0.94 mA (80 um), sinks at a higher overdrive (40/0.5 um), gate stoppers halved to about 45 ohm, Cc doubled to about 1.2 pF (boost 1.76), and more damping with the trim running the pair at codes 6 to 10.
     - Row nf: 5.60 dB at slow_hot with the extracted core (5.67 dB on the schematic before the layout), against the goal of 5.8 dB. Of the output noise, the source gives 28 %, the pair 23 %, the damping 13 %, the tank coils 10 %, the followers 10 %, R1 8 %, the sinks 5 % and the gate stoppers 3 %. Higher pair current was tried on the schematic (codes 11 and 15 with more damping) and gave 5.76 and 5.86 dB, because the source step-up falls as the node conductance nears the match limit.
   * - B1
     - In the changed plan, the replica pmos xmp1 and the dac cascode xmc sat at the edge of saturation at slow_hot on code 15 (V_SD 0.225 V against V_DSsat 0.226 V).
     - medium
     - The pmos mirror was widened to 96 and 192 um at l = 1 um.
     - An operating point of the bias deck at slow_hot, code 15, on the schematic: xmp1 has 44 mV of V_SD over V_DSsat and xmc 99 mV. Row vb_margin: 0.205 V with the extracted core. The 50 mV that the finding asked for is not reached on code 15, which no slow die uses (they choose codes 6 to 8).
   * - B2
     - The dac legs' drain node follows the cascode gate, which rises with temperature while the reference diode's voltage falls, so the legs' current moves -7 % to +6 % against the reference from -40 to 85 C.
     - medium
     - No circuit change. The effect is part of the gain drift from the tester's conditions, which the trim target and the rows hold.
     - Row trimmed_gain at every corner and 20 draws (13.52 dB at worst), and the crossings (runs/crossings.md).
   * - B3
     - The pair gate bias settled only at about 190 ns after the ramp at slow_cold on code 15, behind 24 kohm gate feeds and the doubled Cc.
     - low
     - Gate feeds halved to 12 kohm.
     - Rows function and cm_decay, read from 150 ns and 245 ns on, and the two-tone bench from 250 ns on.
   * - B4
     - The plan gave 4.1 mW at typ, the whole macro draws 4.4 mW, and several device comments were stale.
     - low
     - The comments were renewed.
     - Row power: 4.39 mW at typ.
