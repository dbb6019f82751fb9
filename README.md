# SKIRL

SKIRL is a 2.4 GHz differential low-noise amplifier hard macro for an IEEE 802.15.4 receiver on IHP SG13G2, built from sg13_lv devices at 1.2 V. The input is a common-gate pair with capacitor cross-coupling, so each gate moves against its own source. A lumped coil La in series with each source node resonates that node's capacitance, which sets the input match without fixing gm. The drains drive a parallel LC tank, and a source-follower pair drives the mixer's gate capacitance. Each follower's sink is also driven from the opposite drain through a small capacitor, so the buffer keeps its gain at half the current of a plain follower. A replica mirror sets the pair current from an outside reference, and a 4-bit binary code scales it so that the gain can be trimmed to 14 dB after production.

The bias is fed forward from the reference pin. Ten units of the reference diode are mirrored into a DAC of a 12-unit base leg and switched legs of 1, 2, 4 and 8 units, whose drains share one cascode, so that the DAC current does not follow the supply. A PMOS mirror doubles that current into the replica, a tenth of one pair device over ten times R1, whose gate vb feeds the pair gates through 12 kohm. The pair then carries 40 uA times 12 plus the code by design (0.48 to 1.08 mA a side). It ran 5 to 19 % above that at typ in the whole run at e8402cb, before the footers (0.57 mA at code 0 to 1.13 mA at code 15 in the bias bench, 0.82 mA at code 6 in the model's core bench), because its drains sit near 1.0 V while the replica's sits at its own V_GS near 0.6 V, and the lv devices keep some output conductance at l = 0.2 um. A side branch from four reference units sets the cascode gate and feeds the buffer's own reference diode, so the buffer current (0.45 mA a side at typ) does not move with the code.

A pin pwrdn at vdd turns the macro off. Switches in the core clamp iref to vss, pull vb, the cascode gate and vbuf to vss and pull the pmos mirror gates to vdd, so every bias node sits at a rail. NMOS footers under each side's R1 and under the buffer sinks' joined sources open too, so the pair and the sinks sit with negative gate-source voltages and their leakage is stacked. An inverter in the core makes the other phase, pwrdnb, for the pmos switches and the footers. The footers sit at AC grounds of the differential signal or in series with R1, and no switch sits in the RF path.

A pin lowgain at vdd selects the low-gain mode for strong signals: a PMOS switch in the tank block joins the drains through two rsil resistors, so the load falls about four times and the gain by 11 to 14 dB, with the match kept. No DC current flows in the shunt, so the mode costs no supply current and its change moves no bias node. pwrdn overrides lowgain, and the trim code chosen in the normal mode holds in both.

```
 skirl (cells/skirl.spice): the drawn macro with its four coils, lead resistors and outside wire loads

              ┌─ skirl_macro (cells/skirl_macro.spice, layout/skirl_macro.tcl) ─────────────────────┐
              │  ┌─ skirl_core ───────────────────┐          ┌─ skirl_buffer ──┐                     │
 inp ─[La]─sp─┼──┤ sp   M1p, M1n common gate   dp ├───┬──────┤ follower pair   ├─────────────────────┼── outp
 inn ─[La]─sn─┼──┤ sn   Cc cross-coupling, R1  dn ├───┼──┬───┤ current sinks   ├─────────────────────┼── outn
 iref ────────┼──┤ iref replica mirror       vbuf ├───┼──┼───┤ vbuf, footer    │   150 fF gate load  │
 trim3..0 ────┼──┤ trim binary trim DAC, pwrdn    │   │  │   └─────────────────┘   on each output    │
 pwrdn ───────┼──┤ R1 and buffer footers          │ ┌─┴──┴──────────────┐                           │
              │  └────────────────────────────────┘ │ skirl_tank        │                           │
 lowgain ─────┼─────────────────────────────────────┤ damping rsil+rppd │                           │
              │                                     │ Ct to vss         │                           │
              │                                     │ low-gain shunt    │                           │
              │                                     └─┬──┬──────────────┘                           │
              └───────────────────────────────────────┼──┼──────────────────────────────────────────┘
                                                     dp  dn
                                                  [Lt]  [Lt] to vdd, outside the macro
```

The coils of `skirl` are the specification's lumped coils of Q 10. The four coils are also drawn, from the kit's inductor generators, as two blocks of their own (`skirl_la`, used for each La, and `skirl_lt`, the two tank halves), each modelled from its EM runs and signed off on its own (see Coils). The macro is not yet placed with them.

## Pins

| Pin | Direction | Use | Description |
|---|---|---|---|
| sp, sn | inout | analog | source node of each side, the RF input through its coil La outside the macro (the top level's inp and inn), 100 ohm differential, at about 0.18 V DC at typ, so the source must be AC-coupled (100 pF a side in every figure) |
| dp, dn | inout | analog | drain of each side, joined to vdd through its coil Lt outside the macro |
| outp, outn | output | analog | buffered RF output, each driving a 150 fF mixer gate, at 0.65 V DC at typ (tone bench) and 1.03 V in power-down (powerdown bench) |
| iref | input | analog | 20 uA reference current sunk into the pin, clamped to within 10 mV of vss in power-down |
| trim3, trim2, trim1, trim0 | input | signal | binary gain trim code, trim3 the most significant bit, at vdd or vss levels |
| pwrdn | input | signal | vdd turns the macro off, vss runs it, CMOS level as the trim pins; it overrides lowgain |
| lowgain | input | signal | vdd selects the low-gain mode, vss the normal gain, CMOS level as the trim pins |
| vdd | inout | power | 1.08 to 1.32 V, -40 to 85 C, a TopMetal2 stripe across the macro north of vss's and a TopMetal2 column to the north edge, both to be strapped |
| vss | inout | ground | 0 V, the substrate ties of every block, a TopMetal2 stripe across the macro on the south edge and a TopMetal2 column to the north edge, both to be strapped |

Direction and Use are the pins' DIRECTION and USE in the macro's LEF abstract, which `tests/test_lef_pins.py` reads back through OpenROAD and holds to this table. The same test holds each supply to a TopMetal2 port across the macro and another to the north edge, each at least 8 um wide.

## Trim

The code is chosen once, at production test, at 27 C and 1.20 V. The tester reads the gain at code 8 and stores the code whose predicted gain (that reading plus the offset of the code from code 8) is nearest 14.35 dB. The aim lies 0.35 dB above 14 dB, in the middle of the drift of the gain with the code held from the tester's conditions: -0.68 dB to slow_hot, -0.19 dB to slow_cold and +0.04 dB to fast_cold (code 8, extracted macro, no mismatch, runs/code_sweep.md). The table of 16 offsets is the model's gain against code at typical (27 C and 1.20 V) relative to code 8, generated into `benches/trim.inc` by `make table`, and every bench runs that file first. `skirl/trim.py` reads the same table. The part then runs at the stored code at any supply and temperature, and every bench holds that code at its own corner.

## Power-down

With pwrdn at vdd the macro draws 0.004 to 0.020 uA from vdd at the four corners, read 2 us after pwrdn rises with the reference still on from a supply of its own, and the iref pin sits 6 to 10 mV above vss. After pwrdn falls, a -40 dBm tone is within 0.5 dB of its settled gain and the outputs within 10 mV of their settled level in 92 to 150 ns (benches/powerdown.sp, whole run below, extracted macro). These times hold with the 100 pF DC blocks of every bench. A larger block holds the source nodes near their power-down level for longer after pwrdn falls, so the pair runs hot and the wake-up lengthens with the block's time constant, and with 1.5 nF blocks the wake-up at slow_hot, read against the gain and level 1.5 us after pwrdn falls, misses the project's 500 ns row (a copy of the powerdown deck, extracted macro, Design review, row I6). The wake-up run starts from power-down entered with the supply ramp, where the switches hold every bias node at a rail. At the leakage crossings of ff and 85 C the footers bring the current from 1.91 uA to 0.28 uA at 1.32 V and 0.24 uA at 1.08 V (extracted macro, runs/powerdown_leakage.md, attempts 4 and 5), under the 1 uA held at the corners.

## Low-gain mode

With lowgain at vdd the gain at 2.44 GHz is 0.71 to 3.48 dB over the corners, so the step from the normal mode is 10.2 to 13.7 dB, and the match, the stability and the supply power are kept. The shunt resistors are rsil, whose rise with temperature raises the mode's gain at hot, where its noise figure is held (10.81 dB at slow_hot against the project's 12 dB), and lowers it in the cold, where the output swings most. A strong tone moves the bias with a time constant near 30 ns, which lowers the gain further over about 75 ns, so the compression deck holds each level until the gain has settled. The mode's input 1 dB point is -9.68 to -6.78 dBm and its IIP3 2.06 to 3.19 dBm, set by the pair and its source node, which the shunt does not relieve. At 0 dBm the pair's largest drain-to-source or drain-to-gate voltage is 0.81 to 1.17 V against the project's 1.45 V, and the settled output swings 0.199 to 0.238 V peak a side against its 0.25 V. In the first tens of nanoseconds after a step from -6 to 0 dBm, before the bias follows, the output swings 0.260 to 0.315 V, which misses at every corner and is listed in `signoff/pending` (runs/lowgain_output.md). The mode changes within 11.8 ns either way (benches/mode.sp). In the normal mode the off switch's junctions clamp the drains on a strong input, so the pair's peak voltage at 0 dBm is 1.20 to 1.48 V (a stretch row at 1.45 V), against 1.58 V at typ without the switch on the schematics. `make compression` records the compression deck at typ in both modes (runs/compression.md), and the datasheet gives the mode's figures and curves.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its source, the trim procedure step by step, the supply current by code, the power-down figures, the pins' layers and places, the macro's area and the main curves.

## Model

`skirl/model.py` models the macro from block benches that its command bench (model in `signoff/skirl.toml`) runs at each corner through the sign-off's header and netlist: the core as a two-port between its source and drain nodes at every code (with its pair current, gate boost and short-circuit noise), the tank and La alone, the buffer with its gate loads, and the core on its tank and buffer at large signal. The design equations join them into the port-to-source step-up of La, the drain step-up and the buffer's gain, the noise figure with one line for each source, S11, and the input compression. The same bench simulates the whole macro at the trimmed code, and the row model_gain holds the model's gain to within 0.5 dB of it. The project's row trim_step holds the model's least gain step between neighbouring codes at 0.05 dB, so that the trim table keeps its order, and the planted trim-weight fault fails it. The model's intercept comes from two-tone runs of the same blocks, once with the source nodes' common mode held and once on the source network, whose output products it splits into the terms of the pair, the buffer, the source common mode and the source node's feedback. The same bench runs the two-tone bench's deck on the whole macro, and the project's row model_iip3 holds the model's intercept to within 2 dB of it. The row fitted_iip3 holds the intercept written in the views' parameter file for that corner to within 1.5 dB of the same run, so that the view bench need not run the macro's two-tone again. In the whole run named under Results the model's intercept lies 0.04 to 0.19 dB from the two-tone of the whole macro (-4.02 against -4.06 dBm at typ, blocks and macro extracted), and the buffer's term is the largest at every corner, 2.0 to 2.7 dB under the sum, with the source common mode's next at 6.5 to 12 dB under it. `make model-sweep` records the model against supply and temperature. With a row's lowgain setting the model bench runs its blocks with the tank's shunt switched in, which gives the views their low-gain tables; its single-tone P1dB in that mode lies far above the transistors', because its large-signal bench holds the source nodes, and no row holds it (see the datasheet's Views).

## Views

Three views are made for a receiver's own design work, and the datasheet's section Views tells how to use them.

- `views/skirl.va`, a Verilog-A behavioural view of the whole macro (input match, band-shaped gain against trim code, third-order nonlinearity and compression, noise, output drive, supply current and power-down), compiled by OpenVAF with `make view` into build/skirl_view.osdi.
- `views/skirl_pins.sv`, a SystemVerilog model of the pins (pwrdn, lowgain and the trim code in, the gain in dB and the supply current out as reals, NaN and an x flag on an unknown input level) for the receiver's logic.
- Touchstone files of the extracted macro at each corner in both modes and at the trimmed code, written by `make touchstone` into build/ with scikit-rf (not committed).

Both the Verilog-A view and the pin model include `views/skirl_params.vh`, which `make views` generates from the model bench at the four corners in both modes and which is committed. The command bench view compares the Verilog-A view with the extracted macro in the gain fixture at each corner (AC and noise), holds the view's own two-tone intercept within 0.5 dB of the parameter file's (row view_iip3, which with fitted_iip3 keeps the view within 2 dB of the macro's two-tone), and the command bench pins runs the pin model in Icarus against the parameter file.

In the whole run named under Results (the Verilog-A view against the extracted macro, at the code that the transistors' trim step chose), the view's gain lies 0.04 to 0.20 dB from the transistors' at 2.44 GHz and 0.02 to 0.23 dB at 2.40 and 2.48 GHz, its worst S11 0.03 to 0.23 dB, its NF 0.12 to 0.23 dB, and its IIP3 lies 0.02 to 0.15 dB from the parameter file's, which lies 0.05 to 0.19 dB from the macro's own two-tone. In the low-gain mode its gain lies 0.10 to 0.16 dB, its S11 0.003 to 0.07 dB and its NF 0.30 to 0.41 dB from the transistors'. The supply currents agree exactly and the power-down currents within 0.013 %, because the view's table holds the same operating points of the macro in the same fixture. The pin model differed from the parameter file in none of its 416 cases. The typical Touchstone file of each mode reads back its differential S11 at 2.44 GHz within 0.001 dB of the sparam bench's figure from the same run (`tests/test_touchstone.py`).

## Layout

The macro (skirl_macro) is one layout of three drawn blocks: the core (the pair, R1, Cc, the gate feeds and the whole bias, `layout/skirl_core.tcl`), the tank block (the tank capacitors Ct, the damping resistors and the low-gain shunt with its gate logic, `layout/skirl_tank.tcl`) and the buffer (`layout/skirl_buffer.tcl`). `layout/skirl_macro.tcl` places them on one axis, the core at the bottom, the tank above it and the buffer at the top, and joins them with straight wires. The helpers that the scripts share are in `layout/draw.tcl`. `make layout` builds every GDS into build/, `make lef` writes the macro's LEF abstract from its layout, and `make layout-png` draws the pictures. The macro is 104.00 x 182.93 um (19025 um2, figure skirl_macro.area_um2 of `signoff run signoff/skirl_macro.toml`), the core 98.45 x 100.50 um, the tank block 49.62 x 43.89 um and the buffer 37.96 x 33.91 um.

<img src="doc/skirl_macro_layout.png" alt="skirl_macro layout" width="400">

The four coils sit outside the macro. The source pins sp and sn are TopMetal2 leads on the east and west edges, each landing on its source bus through plates and arrays of cuts, and the drain pins dp and dn are tabs of the tank capacitors' TopMetal1 plates on the west and east edges, so the tank's circulating current does not pass through the wires to the pair. The bias and control pins (iref, trim3 to trim0, pwrdn, lowgain) lie on the south edge, and the outputs on the north edge. Each supply has two ports on TopMetal2, 8 um wide, for a power grid's straps: a stripe across the whole macro near the south edge, over the bias wiring, and a column beside the tank and the buffer up to the north edge, vss to the west and vdd to the east, so that no port lies over an RF node. The datasheet gives every pin's layer and place.

A capacitance-only extraction leaves out the leads' resistance. `python3 -m layout.leads` (part of `make rules`) solves the current flow through each lead's drawn metal and cuts on a 0.1 um grid, with the kit's typical sheet and cut resistances, and fails when a lead is over 0.3 ohm or when the top level's lead resistor differs from it by more than 5 milliohm. The leads are 0.1878 ohm (sp), 0.2709 ohm (sn) and 0.0850 ohm (dp, dn), and `cells/skirl.spice` places these resistors between the coils and the macro, with the 10 fF estimates of the wires to the tank coils and the mixer that lie outside the macro.

`python3 -m layout.supplies` solves the same grid from each supply port to each block's supply label, and `make supply-pins` records it in runs/supply_pins.md. With both ports of a supply strapped, vdd reaches the core, the tank and the buffer through 0.99, 1.34 and 0.56 ohm and vss through 0.21, 4.23 and 1.46 ohm, so even the whole 3.2 mA of fast_cold drops at most 4.7 mV to the core and the buffer. The tank's vss carries no DC current. A port alone feeds the far blocks through 4.5 to 13.8 ohm, so a grid straps both. The ports moved the drains' extracted capacitance by +0.04 fF and the gain and noise figure at slow_hot by under 0.001 dB.

The pair is drawn as interleaved two-finger units between shorted dummies, with its drains on metal4 over the top of the fingers and its sources on metal3 over the bottom. The replica sits beside the pair in the same orientation. The reference diode, the DAC legs and the side branch's leg are 41 units of 1/1 um in one common-centroid group, the pmos mirror is a common-centroid row of 8 um fingers in one n-well with the side branch's pmos, and R1 and the replica resistor are built from one rsil unit of 0.5 x 31 um. The tank block holds its capacitors at its outer corners and its damping strips on the axis, mirrored, with the shunt's strips above the capacitors and the switch and its NAND on the axis. The R1 footers lie in a row of their own under R1, and pwrdnb runs round the east side of the core and the tank to the buffer's footer. The buffer draws each follower as eight two-finger units and each sink as two, both sides interleaved between dummies. Every N+ area lies within 13.7 um of a substrate tie (`make rules`).

The schematics are written in the drawn units, so that LVS compares device for device. Each block has a configuration of its own (`signoff/skirl_core.toml`, `signoff/skirl_tank.toml`, `signoff/skirl_buffer.toml`, `signoff/skirl_macro.toml`) with DRC, LVS, the capacitance-only extraction and one gain row, the macro's also with the LEF check, and `signoff/skirl.toml` simulates the macro's extraction in every bench of the whole macro.

## Coils

Each coil block is drawn by `layout/coil.py` from the kit's PCells (`make coils`, into build/), which it calls from KLayout's Python with the kit's pycell API on the path, with its pins labelled on TopMetal1 and a substrate tie labelled vss for the kit device's substrate terminal. `make coil-drc` runs the kit's two DRC decks on both.

| Block | Generator | Turns | Width, space (um) | Inside, across (um) | L at 2.44 GHz (nH) | Q at 2.44 GHz | Self-resonance (GHz) |
|---|---|---|---|---|---|---|---|
| skirl_la | inductor2 | 2 | 8, 2.1 | 171, 207.22 | 1.499 | 8.40 | above 10 |
| skirl_lt, two halves 100 um apart | inductor2, mirrored about vdd | 4 | 12, 2.1 | 191, 299.66 | 7.017 a side | 10.98 | 5.87 |

The figures are those of the volume EM runs la_volume and lt_volume. `skirl/em.py` (`make em`, or `make em RUN=name`) builds each run with gds2palace on the kit's EM stackup SG13G2_FEM_200um and solves it with Palace on three processes, each in its own HOME and TMPDIR, and records its settings, unknowns, time, memory, L, Q, parallel resistance and self-resonance in runs/coils.md. The final runs use volume conductors with 400 um of margin and 800 um of air. La's runs with 5 and 3.5 um cells agree within 0.3 % in L and 1.0 % in Q, its surface run reads Q 24 % high, and runs at the conductivities of -40 and 85 C give its resistors their temperature coefficients. The tank's runs with 5 and 3.5 um cells differ by -0.7 % in L and +2.9 % in Q (Rp 1191 and 1212 ohm), more than its fit's 2 % on Q, so the 5 um run that the fit follows reads the tank's Q about 3 % low, and its surface run reads Q 12 % high. These two runs came after the whole run named under Results. Its fit takes La's temperature coefficients; its own runs at -40 and 85 C (Q 12.6 and 9.93) came after the fit and refit its resistors to smaller coefficients within every fit limit, so the committed tank model reads its loss at 85 C higher than the EM does (listed in `signoff/pending`). A centre-tapped inductor3 tank was run first and resonated at 3.4 GHz (doc/failures.rst), so the tank is two uncoupled halves, whose common mode sees the same 7 nH as its differential mode.

`skirl/coilfit.py` (`make fit`) fits an equivalent circuit to each EM two-port from 0.1 to 10 GHz: the winding's series L and R with a skin-effect branch, the winding capacitance (for the tank half through its own series L and R), and at each terminal an oxide capacitance to a substrate R and C. It writes the block's schematic (the kit's inductor2 device), a model of that device with the series path, and the block's extracted netlist with the capacitances and substrate loss, each generated and saying so. The fits hold L within 2 % and Q within 5 % (La) or 2 % (tank) from 2.0 to 3.0 GHz and the S-parameters within 0.02: La within 0.11 % in L, 0.18 % in Q and 0.0012 in S at 27 C, the tank half within 0.025 %, 0.073 % and 0.0021. The fit's capacitances are the coil's whole capacitance, and nothing of Magic's extraction is added to them. The parameter coil_metal takes the resistors to the top metal's minimum or maximum sheet resistance, which the coil configurations set at fast_cold and slow_hot. `make coil-curves` records L and Q against frequency from the EM runs and the fits (runs/coil_curves.md), which the datasheet plots.

Magic extracts no inductance, so `signoff/skirl_la.toml` and `signoff/skirl_lt.toml` sign each coil off on its fitted netlist: DRC, LVS with the kit's KLayout deck, the extraction check, one planted fault and its rows from `benches/coil_la.sp` and `benches/coil_lt.sp`. The kit's LVS deck recognises a coil from its marker and pins and matches an open winding, so `layout/winding.py` follows the metal from terminal to terminal and catches each coil's planted open underpass. The sign-off's LVS of the tank fails on its two vdd pins although they are listed as joined by the level above; that item and the fault judged on it are in the pending list with a reason that starts 'tool:', and `tests/test_coil_lvs.py` runs the kit's LVS deck on both coils with the halves' vdd joined in its place. CI does not rerun the EM, whose final runs take 12.7 (La) and 27 minutes (tank) on three processes: `tests/test_coils.py` holds each drawn coil's parameters to those in its fit's header.

## Results

The figures below come from one whole `signoff run signoff/skirl.toml` of commit 48185c4, made on 2026-12-25 by `.ci/run` on a fresh clone with an empty HOME (layout, LEF, coils, Touchstone files, tests, rules and the Verilog-A view before it), whose last line was SIGNOFF OPEN: 57 of 58 spec items passed, the other is lowgain_output_step, a row of the pending list, and 4 of 4 planted faults were caught. `.ci/run` exited 0, and its 538 pytest cases passed. Of the other configurations of the same clone, `signoff/skirl_la.toml`, `signoff/skirl_core.toml`, `signoff/skirl_tank.toml`, `signoff/skirl_buffer.toml` and `signoff/skirl_macro.toml` ended SIGNOFF PASS and `signoff/skirl_lt.toml` SIGNOFF OPEN, with its LVS and the fault judged on it open for the reasons in the pending list. They were made with the kit ihp-sg13g2 (which states no revision; its model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12) and signoff 1.6c. The whole `.ci/run` took 348.6 CPU minutes (20914 s of user and system time, `/usr/bin/time -v`) and 68.5 minutes of wall time on 8 cores, while two EM runs of the tank coil ran beside it at the lowest priority for about 50 minutes. After that commit the README, the datasheet, the design review, the records runs/coils.md and runs/lowgain_output.md and the text of the pending list's rows changed, and two pieces of code were merged into one place each (the parameter file's intercept, read by the model and view benches, now in `skirl/views.py`, and the EM record's self-resonance, now the fit's own function); after that the view and model benches at typ and the EM record gave the same figures as before, and the tests passed, but `.ci/run` was not run again.

Every bench that holds the whole macro simulates the macro's capacitance-only extraction, with the coils, the lead resistors and the outside wire estimates of the top level. The sign-off's own tables call these figures "schematic", because the coils have no layout, so the netlist column names the extraction. The buffer row comes from a block bench of the core, tank and buffer, each from its own extraction, and the rows model_gain, model_iip3, p1db and trim_step come from the model bench, whose model takes its parameters from block benches of the blocks' extractions. The table was made from that run's values by `python3 -m skirl.results`. A range is the spread over the 20 mismatch draws. Rows whose description starts with "project" are the project's own checks. Stretch rows gate nothing.

| row | limit | unit | typ | slow_hot | slow_cold | fast_cold | netlist |
|---|---|---|---|---|---|---|---|
| gain | ≥ 12 | dB | 14.43 | 13.63 | 14.13 | 14.44 | schematic, skirl_macro extracted |
| s11 | ≤ -8 | dB | -20.09 | -28.48 | -17.33 | -13.85 | schematic, skirl_macro extracted |
| nf | ≤ 6.5 | dB |  | 5.766 |  |  | schematic, skirl_macro extracted |
| iip3 | ≥ -16 | dBm | -4.361 | -4.643 | -3.484 | -3.454 | schematic, skirl_macro extracted |
| iip3_typ | ≥ -12 (stretch) | dBm | -4.361 |  |  |  | schematic, skirl_macro extracted |
| mu | ≥ 1 |  | 1.597 | 1.56 | 1.684 | 1.644 | schematic, skirl_macro extracted |
| trimmed_gain | ≥ 13 and ≤ 15 | dB | 14.19 to 14.45 | 13.56 to 13.73 | 14.02 to 14.25 | 14.32 to 14.47 | schematic, skirl_macro extracted |
| untrimmed_gain | none (stretch) | dB | 14.46 to 14.84 | 13.67 to 14.04 | 14.15 to 14.58 | 14.01 to 14.44 | schematic, skirl_macro extracted |
| power | ≤ 6 | mW | 3.286 |  |  |  | schematic, skirl_macro extracted |
| function_typ | ≥ 12 | dB | 14.41 |  |  |  | schematic, skirl_macro extracted |
| function | ≥ 12 | dB | 14.41 | 13.56 | 14.08 | 14.45 | schematic, skirl_macro extracted |
| model_gain | ≤ 0.5 | dB | 0.03168 | 0.1369 | 0.09104 | 0.15 | model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted |
| p1db | ≥ -26 (stretch) | dBm | -13.22 | -13.62 | -12 | -12.12 | model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted |
| vb_margin | ≥ 0.2 | V | 0.4236 | 0.205 | 0.2979 | 0.6449 | schematic, skirl_macro extracted |
| mu_cm | ≥ 1.5 |  | 1.627 | 1.585 | 1.72 | 1.681 | schematic, skirl_macro extracted |
| buffer_gain | ≥ -2.6 | dB | -1.739 | -1.858 | -1.326 | -1.559 | schematic, skirl_core and skirl_tank and skirl_buffer extracted |
| poly_noise | ≥ 1 |  | 1 | 1 |  |  | schematic, skirl_macro extracted |
| code_gain | none (stretch) |  | 7 | 7 | 7 | 10 | schematic, skirl_macro extracted |
| code_sparam | none (stretch) |  | 7 | 7 | 7 | 10 | schematic, skirl_macro extracted |
| code_noise | none (stretch) |  | 7 | 7 | 7 | 10 | schematic, skirl_macro extracted |
| code_twotone | none (stretch) |  | 7 | 7 | 7 | 10 | schematic, skirl_macro extracted |
| code_tone | none (stretch) |  | 7 | 7 | 7 | 10 | schematic, skirl_macro extracted |
| cm_decay | ≤ 1 | mV | 0.2402 | 0.2273 | 0.1948 | 0.1999 | schematic, skirl_macro extracted |
| trim_step | ≥ 0.05 | dB | 0.1141 | 0.1117 | 0.1129 | 0.102 | model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted |
| model_iip3 | ≤ 2 | dB | 0.05119 | 0.1149 | 0.05116 | 0.191 | model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted |
| fitted_iip3 | ≤ 1.5 | dB | 0.05119 | 0.1149 | 0.05117 | 0.191 | model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted |
| power_aim | ≤ 3.3 | mW | 3.286 |  |  |  | schematic, skirl_macro extracted |
| power_fast | ≤ 4.5 | mW |  |  |  | 4.191 | schematic, skirl_macro extracted |
| nf_margin | ≤ 5.8 | dB |  | 5.766 |  |  | schematic, skirl_macro extracted |
| trimmed_margin | ≥ 13.4 and ≤ 14.6 | dB | 14.19 to 14.45 | 13.56 to 13.73 | 14.02 to 14.25 | 14.32 to 14.47 | schematic, skirl_macro extracted |
| s11_margin | ≤ -12 | dB | -20.09 | -28.48 | -17.33 | -13.85 | schematic, skirl_macro extracted |
| band_low | ≥ 13 | dB | 14.48 | 14 | 14.41 | 14.29 | schematic, skirl_macro extracted |
| band_high | ≥ 13 | dB | 14.26 | 13.17 | 13.77 | 14.51 | schematic, skirl_macro extracted |
| iip3_margin | ≥ -6 | dBm | -4.361 | -4.643 | -3.484 | -3.454 | schematic, skirl_macro extracted |
| mu_margin | ≥ 1.5 |  | 1.597 | 1.56 | 1.684 | 1.644 | schematic, skirl_macro extracted |
| pd_current | ≤ 1 | uA | 0.01234 | 0.01942 | 0.004441 | 0.01783 | schematic, skirl_macro extracted |
| wake_time | ≤ 500 | ns | 127.8 | 149.8 | 139.8 | 91.84 | schematic, skirl_macro extracted |
| wake_aim | ≤ 200 (stretch) | ns | 127.8 | 149.8 | 139.8 | 91.84 | schematic, skirl_macro extracted |
| pd_iref | ≥ 0 | V | 0.007038 | 0.009837 | 0.008347 | 0.005627 | schematic, skirl_macro extracted |
| view_gain | ≤ 0.5 | dB | 0.0411 | 0.1673 | 0.1128 | 0.1979 | schematic, skirl_macro extracted |
| view_band_low | ≤ 1 | dB | 0.1014 | 0.1112 | 0.0643 | 0.2279 | schematic, skirl_macro extracted |
| view_band_high | ≤ 1 | dB | 0.0159 | 0.21 | 0.1512 | 0.1609 | schematic, skirl_macro extracted |
| view_s11 | ≤ 3 | dB | 0.2301 | 0.098 | 0.0404 | 0.0295 | schematic, skirl_macro extracted |
| view_nf | ≤ 0.5 | dB | 0.1704 | 0.2311 | 0.187 | 0.1176 | schematic, skirl_macro extracted |
| view_iip3 | ≤ 0.5 | dB | 0.08492 | 0.1514 | 0.1207 | 0.01798 | schematic, skirl_macro extracted |
| view_supply | ≤ 5 | % | 0 | 0 | 0 | 0 | schematic, skirl_macro extracted |
| view_pd | ≤ 5 | % | 0 | 0.0003927 | 0.01275 | 0 | schematic, skirl_macro extracted |
| pin_model | ≤ 0 |  | 0 | 0 | 0 | 0 | configured |
| lowgain_gain | ≥ 0 and ≤ 4 | dB | 2.209 | 3.484 | 2.78 | 0.7105 | schematic, skirl_macro extracted |
| lowgain_trimmed | ≥ 0 and ≤ 4 | dB | 1.919 to 2.261 | 3.373 to 3.586 | 2.629 to 2.909 | 0.5454 to 0.7701 | schematic, skirl_macro extracted |
| lowgain_s11 | ≤ -10 | dB | -17.51 | -23.78 | -16.45 | -12.15 | schematic, skirl_macro extracted |
| lowgain_mu | ≥ 1.5 |  | 1.602 | 1.562 | 1.689 | 1.659 | schematic, skirl_macro extracted |
| lowgain_mu_cm | ≥ 1.5 |  | 1.627 | 1.585 | 1.72 | 1.681 | schematic, skirl_macro extracted |
| lowgain_nf | ≤ 12 | dB |  | 10.81 |  |  | schematic, skirl_macro extracted |
| lowgain_p1db | ≥ -10.5 | dBm | -8.472 | -9.375 | -9.675 | -6.78 | schematic, skirl_macro extracted |
| lowgain_settle | ≤ 0.05 | dB | 0.003499 | 0.009084 | 0.008055 | 0.002226 | schematic, skirl_macro extracted |
| normal_settle | ≤ 0.05 | dB | 0.0026 | 0.01084 | 0.002722 | 0.003924 | schematic, skirl_macro extracted |
| lowgain_p1db_aim | ≥ -6 (stretch) | dBm | -8.472 | -9.375 | -9.675 | -6.78 | schematic, skirl_macro extracted |
| lowgain_iip3 | ≥ -3.5 | dBm | 2.857 | 3.193 | 2.059 | 3.132 | schematic, skirl_macro extracted |
| lowgain_output | ≤ 0.25 | V | 0.2208 | 0.234 | 0.238 | 0.1992 | schematic, skirl_macro extracted |
| lowgain_output_step | ≤ 0.25 | V | 0.2844 | 0.2974 | 0.3154 | 0.2597 | schematic, skirl_macro extracted |
| lowgain_stress | ≤ 1.45 | V | 0.9848 | 0.8103 | 0.9213 | 1.171 | schematic, skirl_macro extracted |
| normal_stress | ≤ 1.45 (stretch) | V | 1.37 | 1.198 | 1.219 | 1.478 | schematic, skirl_macro extracted |
| mode_to_low | ≤ 100 | ns | 11.84 | 11.84 | 11.84 | 11.84 | schematic, skirl_macro extracted |
| mode_to_normal | ≤ 100 | ns | 11.84 | 11.84 | 11.84 | 11.84 | schematic, skirl_macro extracted |
| lowgain_power | ≤ 1 |  | 1 |  |  |  | schematic, skirl_macro extracted |
| view_lowgain_gain | ≤ 0.5 | dB | 0.138 | 0.09647 | 0.1102 | 0.1594 | schematic, skirl_macro extracted |
| view_lowgain_s11 | ≤ 3 | dB | 0.0138 | 0.0701 | 0.0078 | 0.0025 | schematic, skirl_macro extracted |
| view_lowgain_nf | ≤ 0.5 | dB | 0.351 | 0.3911 | 0.4052 | 0.3048 | schematic, skirl_macro extracted |

Corners: typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C, passives wcs), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs). The noise figure is taken at slow_hot and the supply power at typ only, as the specification asks.

Each drawn block's configuration found no DRC violation and an LVS match (core 84 devices and 18 ports, tank block 16 and 6, buffer 27 and 8, macro 127 and 15), and its own gain row held. The macro's LEF passed the sign-off's lef check, and the core's layout fault and the buffer's missing-via fault were each caught by LVS. `make rules` found no violation on any of the four layouts, and the leads are 0.19 to 0.27 ohm (sp, sn) and 0.085 ohm (dp, dn). runs/physical.md keeps these figures with the capacitance of each RF net (`make physical`, from the block runs of the same clone).

The records under `runs/` name their commit, the kit and the tools. runs/compression.md, runs/lowgain_output.md, runs/powerdown_leakage.md and runs/powerdown_step.md were made on the circuits of this run or on the attempts toward them. The others (supply, mismatch, code sweep, crossings, two-tone, curves, model sweep, trimmed gain, supply current and layout cost) come from earlier commits, before the low-gain shunt and the footers, and were not renewed for this run, so their figures describe the design before them: there the gain moved 2.20 dB/V with the code held (runs/supply.md), 300 mismatch draws at slow_hot trimmed to 13.47 to 13.81 dB (runs/mismatch_slow_hot.md), and the extraction moved the trimmed gain by -0.11 to +0.14 dB against the schematics and read the NF at slow_hot 0.29 dB lower (runs/layout_cost.md, the cause not traced). Drawing the tank and buffer first moved the tank, so Ct was cut from 18.6 to 17.6 um, and the low-gain switch's off capacitance moved it again, so Ct is now 17.0 um, which keeps the codes at 7 at typ, slow_hot and slow_cold and 10 at fast_cold with the footers (one code above the design before them at typ and fast_cold, since the footers lower the pair current by about 0.8 %).

The coil configurations' rows in the same run, each from the coil's deck on the fit's extracted netlist (the fit's capacitances and substrate loss with the fitted device model), which the sign-off names layout; nothing of Magic's extraction is in it:

| row | limit | unit | typ | slow_hot | fast_cold |
|---|---|---|---|---|---|
| la_inductance | ≥ 1.47 and ≤ 1.53 | nH | 1.499 | 1.506 | 1.480 |
| la_quality | ≥ 8 (typ only) |  | 8.411 |  |  |
| lt_inductance | ≥ 6.89 and ≤ 7.11 | nH | 7.017 | 7.079 | 6.948 |
| lt_quality | ≥ 9 (typ only) |  | 10.98 |  |  |
| lt_rp | ≥ 1120 (typ only) | ohm | 1181 |  |  |

Open items are in `signoff/pending`, which CI prints. It holds four rows: the low-gain mode's output swing in the first windows after a step to 0 dBm (0.260 to 0.315 V against 0.25 V, runs/lowgain_output.md), the sign-off's LVS of the tank coil's joined vdd and the tank fault judged on it (reasons that start 'tool:'), and the tank coil's EM runs that are not yet in its fit.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches at every corner, holds each figure to the specification and plants the faults in `tests/faults/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up a fresh machine and run the sign-off:

    make setup signoff

Set up a fresh machine and run the tests:

    make setup touchstone test

The tests read back a Touchstone file, so `make touchstone` (which builds the layout first) comes before them.

`make signoff` builds every layout and the LEF, measures them with `make rules`, compiles the Verilog-A view, and runs the configurations of the two coil blocks, the core, the tank block, the buffer and the macro (DRC, LVS, extraction, each block's own rows, and the macro's LEF check) and then `signoff/skirl.toml` (every row of the specification, with the extracted macro). `.ci/run` builds the layouts and the LEF, draws the coils, writes the Touchstone files, runs the tests, prints the pending list, measures the layouts, compiles the Verilog-A view, and fails unless all seven configurations end SIGNOFF PASS or SIGNOFF OPEN. `make setup` also installs Palace (palace-solver) and gds2palace, pinned in requirements.txt, for `make em`.

Records that CI does not make are kept under `runs/`, each with the command that made it. The line under each record's title names the date, the commit (and whether the tree held uncommitted changes), the kit's revision and the versions of ngspice, Magic, Netgen, KLayout and signoff, each asked of the tool itself. A record is not written when any of them cannot be read.

| Target | Record |
|---|---|
| `make sweep` | gain against trim code at the four corners, and the drift of the code-8 gain from the tester's conditions (runs/code_sweep.md) |
| `make table` | renews the trim table in `benches/trim.inc` from the model's gain against code at typical |
| `make supply` | gain against supply with the code held (runs/supply.md) |
| `make mismatch` | trimmed gain over 300 mismatch draws at slow_hot (runs/mismatch_slow_hot.md) |
| `make crossings` | the shortest benches at the crossings of the corners, from `runs/crossings.toml` (runs/crossings.md) |
| `make twotone-extracted` | the sign-off's two-tone bench at typ with the extracted macro: trim code, IIP3 and the spectrum lines from the bench's raw file (runs/twotone_extracted.md) |
| `make compression` | the compression bench at typ in both modes, each level's gain, drain gain, gate-source swing, peak device voltages and output swing (runs/compression.md) |
| `make curves` | gain and differential S11 against frequency at typ, and the noise figure against frequency at typ and slow_hot, from `runs/curves.toml` (runs/curves.md) |
| `make model-sweep` | the model bench at typ against supply and against temperature, with the code held, and the model at every code (runs/model_sweep.md) |
| `make views` | the model bench at the four corners, into the views' parameter file (views/skirl_params.vh) |
| `make view` | compiles the Verilog-A view with OpenVAF (build/skirl_view.osdi) |
| `make touchstone` | the four-port S-parameters of the extracted macro at each corner in both modes (build/skirl_CORNER.s4p, build/skirl_CORNER_lowgain.s4p) |
| `make trimmed` | the trim bench with 20 mismatch draws at each corner, every draw's code and gains (runs/trimmed_gain.md) |
| `make current` | supply current at every code and corner, from the operating point of the current bench (runs/supply_current.md) |
| `make physical` | verdict, DRC count, LVS counts, area, wiring and the capacitance of each RF net of the core, tank, buffer and macro, from the last whole sign-off run of each, and the lead resistances of the macro's GDS (runs/physical.md) |
| `make supply-pins` | the resistance from each supply port, alone and with the other, to each block's supply, and its drop at 3.2 mA (runs/supply_pins.md) |
| `make em` | the coils' EM runs, each with its settings, mesh, time, memory and figures (runs/coils.md), 13 to 40 minutes a run on three processes |
| `make fit` | the coils' fitted subcircuits in cells/ from the EM runs under build/em (or EM=folder) |
| `make coil-curves` | L and Q of each coil against frequency from its EM run and its fit (runs/coil_curves.md) |
| `make layout-cost` | the key figures at the corners where they are judged, on the schematics and on the extraction, with their difference (runs/layout_cost.md) |
| `make plots` | draws the curves of these records as PNG files into doc/ with `doc/plots.py`, and fails on a missing or unreadable record |

`make rules` measures two layout rules on each block's GDS and the macro's with the klayout Python module: the latch-up tie distance (LU.b, every part of N+ active in the substrate within 20 um of a p+ substrate tie) and the space beside wide Metal1 to Metal5 and TopMetal2 lines. It prints one figure a line and the place of each violation, and exits non-zero on a violation or on a layout it cannot check. It then runs `python3 -m layout.leads` on the macro (see Layout).

The measurement code in `skirl/` (raw-file reading, two-tone intercept, noise figure and its shares, worst of a band, S-parameter post, trim procedure, the model's arithmetic on a matched common-gate stage whose gain and noise figure are known by hand, its reading of block-bench output and of the top level's coils and leads, the model's split of the two-tone products, the records' provenance line, the views' parameter file and its generator, the view and pin benches' comparisons, the Touchstone writer, and the parsing of sign-off reports, extracted netlists and `signoff sim` output) and the lead and supply resistances of `layout/leads.py` and `layout/supplies.py`, checked on small GDS files with hand answers, are product code with pytest cases in `tests/`, whose inputs written here are in `tests/cases/`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, the macro of the drawn blocks, the top level with the lumped coils, and the coil blocks with their generated models and extracted netlists |
| benches/ | ngspice decks, the shared fixture, the trim step |
| skirl/ | measurement code, the trim procedure, the model, the code sweep, the records and the results table, the views' generator and benches, the Touchstone writer, the coils' EM runs, fit and curves |
| layout/ | the Magic scripts of the core, the tank block, the buffer and the macro, their shared helpers, the LEF script, the plot script, the rule measurement, the lead resistance and the supply resistance, the coil drawing script and the winding check |
| signoff/ | the locked limits copies, the seven configurations, the pending list |
| tests/ | pytest cases, `tests/cases/` for inputs written here, `tests/faults/` for planted patches |
| doc/ | datasheet, design review table, design failure notes, the layout pictures, the plot script and its pictures |
| views/ | the Verilog-A view, the SystemVerilog pin model and their generated parameter file |
| runs/ | results of make targets that CI does not run, the crossings and curves configurations, and recorded attempts |
