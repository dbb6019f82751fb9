Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures are from the schematic at the named corner.

Tank tuned high
---------------
The first cut (7 nH, 0.43 pF per side) peaked at 2.63 GHz with 15.7 dB at 2.44 GHz at typ. The drain parasitics were smaller than assumed. Ct was raised to 0.52 pF, which puts the typical peak near 2.46 GHz, between the slow (2.36 GHz) and fast (2.57 GHz) capacitor corners.

Gain too high for the trim to reach 14 dB
-----------------------------------------
With the tank at 2.44 GHz the undamped 7 nH coil gave a load near 960 ohm and 19.5 dB at code 8 (typ), 17.5 dB at code 0. No code reached 14 dB. A 4.5 nH coil fixed the gain but left a large drift with temperature. The tank now keeps 7 nH and has an rsil damping resistor from each drain to vdd (see below), and the DAC span was widened from a code-15 to code-0 ratio of 2.9 to 4 (design value).

Gain drift with the code held from 27 C
---------------------------------------
The production code is chosen at 27 C and 1.20 V and then held. With a temperature-flat load (the undamped 7 nH tank) the code-8 gain of a slow die fell 1.2 dB from 27 C, 1.20 V to 85 C, 1.08 V, because gm at a fixed current falls with temperature. The tank was then damped with rsil, whose +3100 ppm/K raises the load at hot. At 1.5 kohm the drift was 0.8 dB and the trimmed gain still reached 12.8 dB at slow_hot over 20 draws. At 1 kohm the drift at code 8 is 0.7 dB (14.16 dB at the tester's conditions, 13.50 dB at slow_hot), and the trimmed gain at slow_hot and slow_cold is 13.1 dB at worst, which leaves little margin.

Noise figure over 6.5 dB at slow_hot
------------------------------------
With 1.5 kohm damping and 250 ohm follower gate stoppers, the trim picked code 3 to 4 (about 0.55 mA per side) and NF was 6.71 dB at slow_hot. The stoppers alone gave a tenth of the output noise, and the low pair current raised the pair's share. The stoppers were cut to about 90 ohm, the damping to 1 kohm, so the code-8 gain fell by 1.5 dB and the trim now runs the pair near code 7 to 8. NF is 6.1 dB at slow_hot.

Buffer current above its design value
-------------------------------------
The follower sinks ran at 0.78 to 0.89 mA instead of 0.65 mA, because their drains sit 0.2 V above the reference diode and channel-length modulation adds current. The sinks were narrowed from 130 um to 100 um.

Slow bias settling after power-up
---------------------------------
The buffer sink gates (several pF) sat behind a 10 kohm filter on the reference node, so a transient read 100 ns after the supply ramp saw the bias 10 % off and the two-tone window picked up the drift as false third-order products. The filter resistor is now 2.2 kohm. The reference node still starts about 0.2 V high, because the ramp couples through the reference source's 1 pF, and it discharges through the 20 uA diode in about 150 ns. The transient benches measure from 150 ns (tone) and 250 ns (two-tone) on, where the figures are within 0.01 dB of settled.

Bench traps met
---------------
``compose`` in an ngspice control block reads a space before a minus sign as a subtraction, so a table of negative offsets collapsed into fewer values. Each value in the trim table is bracketed. A vector made with ``let`` lives in the plot that was current, so it is gone after ``reset``, and loops across a reset use control variables. ``meas`` does not take ``v(a,b)``, so differences are made with ``let`` first.

Gain with the code held followed the supply
-------------------------------------------
With the code held from 27 C and 1.20 V, the first circuit gained 3 dB/V at typ, so the slow corners at 1.08 V lost 0.36 dB of their trim. At l = 1 um the dac legs' current rose 7 % from 1.08 to 1.32 V, because their drains sat at vdd minus the pmos diode's V_SG. Lengthening them to 3 um only cut this to 5 %, since the kit's lv devices keep much of their output conductance at long l. A shared cascode fixed the legs' drains. Its first gate bias, a long diode fed from vdd through 150 kohm of rhigh, moved 76 mV with the supply and left 3 %. The gate now comes from a side branch fed from the reference, and the gain moves 2.0 dB/V (runs/supply.md).

Cold corners lost gain with heavy rsil damping
----------------------------------------------
Running the pair at more current into a lighter load took the rsil damping from 1 kohm to about 600 ohm. Its +3100 ppm/K then outweighed the fall of gm with temperature, and the gain with the code held fell 0.62 dB from 27 C to -40 C at typ while it rose 0.10 dB at 85 C. With rppd alone (170 ppm/K) it rose 0.64 dB at -40 C and fell 0.71 dB at 85 C. About three quarters rsil and one quarter rppd in series gives -0.26 and -0.09 dB.

Buffer current fell with the new reference
------------------------------------------
The ten-unit reference diode runs in weak inversion near 0.35 V, so the buffer sinks mirrored from it dropped to a third of their current and the buffer lost 1.1 dB. The sinks now mirror a diode of their own current density (0.5/0.5 um), fed by the side branch.

Trim bench lines broken by ngspice notes
----------------------------------------
One draw at slow_cold needed gmin stepping, and ngspice's notes on stderr landed inside an echoed gain line, because the trim command wrote both streams into one log. The draw was lost as a failed run. The trim command now keeps stderr in a file of its own and reads only stdout.

Noise shares lost with the extracted core
-----------------------------------------
The noise bench named each device's noise vector (xm1p, xr1p and so on), and the extracted core names its devices x0, x1 and upward, so the bench failed once the core was extracted. The deck now writes the noise raw file, and ``skirl/noiseshare.py`` places every device in its group from the run's netlists by block, kind and nets. ngspice names two flicker parts of one device alike, which the raw-file reader refused, so the reader can now keep such repeats apart when asked.

Planted Cc fault not caught on the extracted core
--------------------------------------------------
The cross-coupling fault patched the core's schematic only. Once every bench took the extracted core, the gain did not move and the fault was not caught. A slip that a designer makes in the schematic is drawn the same way, so the patch now swaps the gate ends of the two capacitors in the schematic and in the layout script, LVS still matches, and the gain falls to -5.6 to -4.8 dB.

Layout traps of the kit's Magic generators
------------------------------------------
A MOS with its gate contacted on one side only has its channel 0.095 um off the cell origin, which gave metal2 spacing errors and open gate buses until placement allowed for it. Two-finger units at l below 0.3 um have their gate contacts 0.08 um apart in metal1, and the script bridges them. The gate via of a 0.5/0.13 um switch sits too close to its drain, so the switches are drawn without it. Lone metal2 pads at resistor ends broke the minimum area, and a via stack on a 0.40 um gate bus left a 0.01 um notch. Where strips of the two nmos rows met in the channel between them, dc shorted to vss until the rows' strips were kept apart. Magic exits with 0 after a script error, so ``make layout`` reads its log for errors.

Model compression from the pair's DC transfer
---------------------------------------------
The model's first large-signal bench swept the pair's sources differentially in DC, with the drains held and the gates at rest. The differential current of two square-law devices without a tail grows faster than linear once one side cuts off, so the transfer showed no compression up to 0.8 V and the model found no 1 dB point. The large-signal bench now drives the core on its tank and buffer at 2.44 GHz and reads the fundamental at the drains and the outputs. The buffer's output saturates near 0.55 V per side, which sets the compression point.

Model intercept above the two-tone
----------------------------------
The model's intercept comes from the single-tone describing gain of that bench, and reads 11.5 dBm at typ against 2.83 dBm from the two-tone of the whole macro. A single tone carries no 10 MHz difference tone, and the forced source nodes carry no common-mode voltage, so the products that these make are missing. The intercept rows are judged on the two-tone bench only, and the datasheet gives the model's intercept with this note.

Push-pull buffer gain paid for in noise
---------------------------------------
The first push-pull buffer (21 um sinks, each gate driven from the opposite drain through about 0.3 pF) gained 0.6 dB into the gate loads at 0.5 mA a side, 2.3 dB more than the plain follower at the same current. The trim then chose code 0 at typ and code 3 at slow_hot, and the gain at 2.48 GHz fell to 12.45 dB at slow_hot, because the coupling capacitors loaded the drains. With the damping made heavier so that the codes came back up, the noise figure at slow_hot was 6.05 dB at code 8. The gain of the whole macro is fixed by the trim, so any gain that the buffer adds must be taken back by a lower pair current or a lower load, and both raise the noise figure. The coupling was cut to about 25 fF (a 4 um cap_cmim), which keeps the landed buffer's gain and codes at half its current (runs/buffer_power.md, scratch runs with the extracted core of the previous layout).

Larger drift to slow_hot with the new buffer
--------------------------------------------
With the push-pull buffer the gain at code 8 fell 0.69 dB from the tester's 27 C and 1.20 V to slow_hot (0.53 dB before), so the trimmed gain at slow_hot was 13.53 dB with no mismatch and would have left the 13.4 dB margin over 20 draws. The trim aim was raised from 14.2 to 14.35 dB, the middle of the drifts to the four corners.

Power-down leakage at the fast, hot, high-supply crossing
---------------------------------------------------------
At ff and 85 C the macro draws 1.90 uA from vdd in power-down at 1.32 V and 1.68 uA at 1.08 V with the extracted core (runs/crossings.md), against the 1 uA that the four corners of the sign-off meet. A split of the current by device at that crossing gave about 0.52 uA through each pair device and about 0.3 uA through each buffer sink, all at a gate-source voltage of zero with 1.3 V across them. No switch on a bias node can take a gate below vss, and a switch in the pair's or the sinks' source path would sit in the RF path, so the leakage is not fixed. Halving the sinks for the power budget cut it from 2.61 uA, and a longer pair raised it (runs/powerdown_leakage.md). The crossing is listed in the pending list.

Two-tone intercept from the mean of the products
------------------------------------------------
The two third-order products differed by 6.5 dB at typ in the landed design, and the intercept was taken from their mean, which read 1.1 dB above the intercept of the stronger product. The post script now prints the intercept of each product and takes the row's figure from the stronger one.

Tank detuned by the drawn macro's wiring
----------------------------------------
With the tank and buffer drawn and the macro extracted, each drain carried 37 to 40 fF of wiring (the core's 13.5 fF, the tank's 6.2 fF, the buffer's 7.4 to 7.9 fF and the macro's own drain wires), about 25 fF more than the 10 fF estimate that the tank schematic had held. The tank peak moved down, the buffer's extracted outputs (25 fF each) took 0.23 dB, and the trim chose code 12 at typ and 15 at slow_hot, where the gain at 2.48 GHz fell to 12.56 dB. Ct was cut from 18.6 to 17.6 um, which brings the codes back to 6 at typ and 7 at slow_hot (gain bench, extracted macro). A first retune that also lengthened the damping rsil from 35.5 to 38 um gave code 5 at slow_hot and an NF of 5.84 dB there, over the project's 5.8 dB, because the lower pair current raised the pair's share. The damping stayed at 35.5 um.

Probes of the core's nets inside the top level
----------------------------------------------
The sign-off renames a probe of an inner net only where the extracted cell is placed by the deck itself (xm.xcore.vb becomes xm.xcore_vb). With the macro extracted under the top level's subcircuit, the bias and gain benches' probes of vb, pd, gp and gn found no vector. The core now has gp, gn, vb and pd as ports, joined at the macro's level, so the benches probe xdut.xmacro.vb and the like, which name the same net in every netlist.

Gate stoppers under the kit's least rppd length
-----------------------------------------------
The buffer's rppd gate stoppers of 4 x 0.27 um broke the kit's Rppd.a, Rppd.e and Sal.a rules when drawn. They are now 5.7 x 0.5 um, 35.0 ohm at typ as before.

Pins lost on the macro's outline
--------------------------------
Magic read back no label that sat exactly on the macro's outline, so the LEF written from the GDS had no pins for sp, sn, dp and dn. Their labels now sit 0.5 um inside the outline.

Model intercept from a single tone
----------------------------------
The model took its intercept from the cubic term of a single-tone describing gain of the core on its tank, with the source nodes held by ideal sources. It read 1.0 to 2.4 dB above the whole macro's two-tone over the four corners (-0.78 against -3.18 dBm at slow_cold, model bench and two-tone bench of the whole run at 1375c56). A single tone has no 10 MHz difference tone, and the held source nodes carry no common mode, so the terms that the source common mode and the bias add to the stronger product were missing, and the buffer's difference-tone term was read at whatever envelope the short transient had reached. The model now runs two tones on its blocks, once with the source common mode held and once on the source network, and sums the third-order terms at each product (Model in the datasheet).

Low-gain output at 0 dBm with an rppd shunt
-------------------------------------------
The first low-gain shunt used rppd resistors of 3.6 x 0.92 um. The mode's gain was highest at slow_cold (3.10 dB against 2.22 dB at slow_hot), because the pair's gm/Id is highest in the cold and rppd hardly moves with temperature. At 0 dBm the output at slow_cold swung 0.287 V peak a side against the project's 0.25 V, while the mode's NF at slow_hot was 11.60 dB against 12 dB, so lowering the shunt for the one corner would have broken the other (compression and noise benches on the schematic, lowgain = 1). The shunt resistors are now rsil of 1 x 10 um, whose +3100 ppm/K raises the load at hot and lowers it in the cold: 2.66 dB at slow_hot and 1.98 dB at slow_cold on the schematic's gain bench.

Tank detuned by the low-gain switch
-----------------------------------
With the shunt drawn, the off switch's junction and overlap capacitance hung behind each shunt resistor on each drain and moved the tank's peak down. The trim chose code 9 at typ and 12 at slow_hot (gain bench, extracted macro, Ct 17.6 um), against 6 and 7 before the mode, so the trim had little reach left at slow_hot and the low-gain mode's gain there rose to 4.31 dB, over its 4 dB bound, because its gain follows the pair current. Ct was cut in steps to 17.0 um, which brings the codes back to 6 at typ and 7 at slow_hot with 13.23 dB at 2.48 GHz there (16.8 um flattened the band at typ, and 17.2 um left 13.09 dB at 2.48 GHz at slow_hot).

View S11 past its bound after the low-gain work
-----------------------------------------------
With the footers, the low-gain shunt and Ct at 17.0 um, the transistors' worst S11 at slow_hot went from -28.4 to -29.6 dB and the Verilog-A view's from -31.1 to -32.6 dB, so their difference grew from 2.65 to 3.04 dB against the project's 3 dB (row view_s11, whole run of the circuits of commit 93a031c on 2026-12-24). The view fits the model's input impedance, and in a match this deep a fraction of an ohm between the model and the transistors moves the difference by decibels. The view's input now fits the whole macro's own input impedance per side, which the model bench's macro deck prints at the trimmed code, in place of the model's block equations; at slow_hot the difference fell to 0.10 dB in the normal mode and 0.07 dB in the low-gain mode (view bench, extracted macro; runs/view_s11.md records the attempt).

Supply pins written as slivers
------------------------------
The first top-metal supply ports were labelled at a point, and Magic writes such a label's LEF port as the one tile under it. The plates' contact arrays split TopMetal2 into tiles, so the vss port came out 4.7 um wide in place of 104 um (build of the macro's LEF). Each port now has a label over its whole box, and the LEF script makes one port at each label's centre.

Supply resistance of a split strip read low
-------------------------------------------
The resistance solver of the lead and supply script held each piece of a source at 1 V, also pieces that were not joined to each other, beside metal that was not solved and so sat at 0 V. A strip split in two read 0.009 ohm in place of 1.76 ohm (pytest case of a split strip). The solver now solves all the metal joined to every piece of the source. The lead figures of the macro did not move.

vdd riser through five vias
---------------------------
The first vdd riser from the TopMetal2 pin landed on the core's vdd track through 5 Via3 cuts of about 9 ohm each, 1.9 ohm in all (runs/supply_pins.md before the fix). A row of 25 cuts along the track brings the path from the vdd ports to the core to 0.99 ohm.

Compression read before the bias settled
----------------------------------------
The compression deck stepped the tone every 25 ns and read each level over its last 10 ns. A strong tone moves the bias with a time constant near 30 ns, so each reading lagged its own level: at slow_cold in the low-gain mode a step from -30 to -8 dBm read the gain 0.58 dB down after 25 ns and 1.5 dB down once settled after about 75 ns, and the deck gave the mode's 1 dB point as -8.31 dBm where the settled gain crosses near -9.7 dBm (scratch runs of the settle at slow_cold, extracted macro). The 10 ns windows held 24.4 cycles of the tone, which left a ripple of about 0.05 dB on each reading. The deck now holds four levels about the mode's 1 dB point for 100 ns each and 0 dBm for 150 ns, reads each over its last 25 whole cycles, and prints the gain's change from the 25 cycles before, which the rows lowgain_settle and normal_settle hold at 0.05 dB.

Centre-tapped tank coil resonating at 3.4 GHz
---------------------------------------------
The first tank coil was the kit's inductor3 of 6 turns, 8 um wide with 2.1 um space and 180 um inside, with its tap at vdd. Neighbouring turns belong to opposite halves, so about 175 fF sits between the halves: the coil resonated at 3.4 GHz and read 12.1 nH a side at 2.44 GHz, and its halves coupled with k = 0.92, which left the drains' common mode only 0.50 nH (EM run lt_tapped_surface, runs/coils.md). The tank is now two inductor2 halves of 4 turns, 12 um wide and 191 um inside, mirrored about their vdd pins 100 um apart, which resonate at 5.87 GHz and leave the common mode the differential mode's 7.0 nH.

Tank coil sized on a surface run
--------------------------------
The surface conductor model reads Q about 24 % above the volume model on these coils (La: 10.4 against 8.40, runs la_surface and la_volume). A tank half of 5 turns, 8 um wide, gave Rp 1412 ohm on a surface run, and turns of that width give Q near 10 at 7 nH with volume conductors, under the 1.12 kohm that the power aim needs. The tank was sized again on volume runs, where 12 um turns give Q 11.0 and Rp 1191 ohm (run lt_volume).

Input coil's Q under the lumped coil's
--------------------------------------
The drawn La (inductor2, 2 turns, 8 um, 171 um inside, about 207 um across) has Q 8.40 at 2.44 GHz and 27 C in its volume EM run, 7.23 at 85 C and 6.50 at the top metal's maximum sheet resistance, against the lumped coil's 10 at every corner (runs/coils.md). The footprint of about 200 um allows two turns of 8 um. The lumped top level keeps its Q 10, which the specification names. Not mended here: the extra series loss at the input, about 0.4 ohm a side, is judged by the rows of the macro on its drawn coils.

Tank coil fit off past its self-resonance
-----------------------------------------
A fit of one tank half with a single section and a lossless winding capacitor met L and Q from 2.0 to 3.0 GHz but missed the S-parameters by 0.048 against 0.02, worst near 10 GHz, above the half's self-resonance near 5.9 GHz (sizing run lt_side_n4w12_volume). Above that resonance the winding's effective capacitance climbs and its loss grows faster than the square of frequency, and the fit had also settled in a false minimum with one end's oxide capacitance at its bound. The winding capacitor now runs through its own series lw and rw (the winding's next resonance, near 24 GHz), and the fit starts from the EM two-port split into its parts: 0.0021 in S on the final run lt_volume.

Tank coil's Q at slow_hot
-------------------------
The tank half's Q is 10.98 at 27 C (lt_volume) and 8.46 in the coil deck at slow_hot, where 85 C and the top metal's maximum sheet resistance raise the series resistance about 1.6 times. The tank was drawn for its parallel resistance at typ, which sets the power aim (C2), and the coil rows hold Q at typ. Not mended here: the gain and NF at slow_hot with the drawn tank are for the rows of the macro on its drawn coils to judge.

