# SKIRL

SKIRL is a 2.4 GHz differential low-noise amplifier hard macro for an IEEE 802.15.4 receiver on IHP SG13G2, built from sg13_lv devices at 1.2 V. The input is a common-gate pair with capacitor cross-coupling, so each gate moves against its own source. A lumped coil La in series with each source node resonates that node's capacitance, which sets the input match without fixing gm. The drains drive a parallel LC tank, and a source-follower pair drives the mixer's gate capacitance. Each follower's sink is also driven from the opposite drain through a small capacitor, so the buffer keeps its gain at half the current of a plain follower. A replica mirror sets the pair current from an outside reference, and a 4-bit binary code scales it so that the gain can be trimmed to 14 dB after production.

The bias is fed forward from the reference pin. Ten units of the reference diode are mirrored into a DAC of a 12-unit base leg and switched legs of 1, 2, 4 and 8 units, whose drains share one cascode, so that the DAC current does not follow the supply. A PMOS mirror doubles that current into the replica, a tenth of one pair device over ten times R1, whose gate vb feeds the pair gates through 12 kohm. The pair then carries 40 uA times 12 plus the code by design (0.48 to 1.08 mA a side). It runs 5 to 19 % above that at typ (0.57 mA at code 0 to 1.13 mA at code 15 in the bias bench, 0.82 mA at code 6 in the model's core bench), because its drains sit near 1.0 V while the replica's sits at its own V_GS near 0.6 V, and the lv devices keep some output conductance at l = 0.2 um. A side branch from four reference units sets the cascode gate and feeds the buffer's own reference diode, so the buffer current (0.45 mA a side at typ) does not move with the code.

A pin pwrdn at vdd turns the macro off. Switches in the core clamp iref to vss, pull vb, the cascode gate and vbuf to vss and pull the pmos mirror gates to vdd, so every bias node sits at a rail and no current path is left. An inverter in the core makes the pmos switches' phase. No switch sits in the RF path.

```
 skirl (cells/skirl.spice): the drawn macro with its four coils, lead resistors and outside wire loads

              ┌─ skirl_macro (cells/skirl_macro.spice, layout/skirl_macro.tcl) ─────────────────────┐
              │  ┌─ skirl_core ───────────────────┐          ┌─ skirl_buffer ──┐                     │
 inp ─[La]─sp─┼──┤ sp   M1p, M1n common gate   dp ├───┬──────┤ follower pair   ├─────────────────────┼── outp
 inn ─[La]─sn─┼──┤ sn   Cc cross-coupling, R1  dn ├───┼──┬───┤ current sinks   ├─────────────────────┼── outn
 iref ────────┼──┤ iref replica mirror       vbuf ├───┼──┼───┤ vbuf            │   150 fF gate load  │
 trim3..0 ────┼──┤ trim binary trim DAC, pwrdn    │   │  │   └─────────────────┘   on each output    │
 pwrdn ───────┼──┤                                │ ┌─┴──┴──────────────┐                           │
              │  └────────────────────────────────┘ │ skirl_tank        │                           │
              │                                     │ damping rsil+rppd │                           │
              │                                     │ Ct to vss         │                           │
              │                                     └─┬──┬──────────────┘                           │
              └───────────────────────────────────────┼──┼──────────────────────────────────────────┘
                                                     dp  dn
                                                  [Lt]  [Lt] to vdd, outside the macro
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential, at the source-node DC level (0.178 V at code 6, typ, in the model's core bench), so the source must be AC-coupled |
| outp, outn | output | buffered RF output, each driving a 150 fF mixer gate, at 0.65 V DC at typ (tone bench) and 1.01 V in power-down (powerdown bench) |
| iref | input | 20 uA reference current sunk into the pin, clamped to within 10 mV of vss in power-down |
| trim3, trim2, trim1, trim0 | input | binary gain trim code, trim3 the most significant bit, at vdd or vss levels |
| pwrdn | input | vdd turns the macro off, vss runs it, CMOS level as the trim pins |
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |

## Trim

The code is chosen once, at production test, at 27 C and 1.20 V. The tester reads the gain at code 8 and stores the code whose predicted gain (that reading plus the offset of the code from code 8) is nearest 14.35 dB. The aim lies 0.35 dB above 14 dB, in the middle of the drift of the gain with the code held from the tester's conditions: -0.68 dB to slow_hot, -0.19 dB to slow_cold and +0.04 dB to fast_cold (code 8, extracted macro, no mismatch, runs/code_sweep.md). The table of 16 offsets is the model's gain against code at typical (27 C and 1.20 V) relative to code 8, generated into `benches/trim.inc` by `make table`, and every bench runs that file first. `skirl/trim.py` reads the same table. The part then runs at the stored code at any supply and temperature, and every bench holds that code at its own corner.

## Power-down

With pwrdn at vdd the macro draws 0.004 to 0.089 uA from vdd at the four corners, read 2 us after pwrdn rises with the reference still on from a supply of its own, and the iref pin sits 6 to 10 mV above vss. After pwrdn falls, a -40 dBm tone is within 0.5 dB of its settled gain and the outputs within 10 mV of their settled level in 92 to 148 ns (benches/powerdown.sp, whole run below, extracted macro). The wake-up run starts from power-down entered with the supply ramp, where the switches hold every bias node at a rail. At the leakage crossing (ff, 1.32 V, 85 C) the macro draws 1.91 uA, over the 1 uA held at the corners, because the pair and the buffer sinks leak at a gate-source voltage of zero (runs/crossings.md, three attempts in runs/powerdown_leakage.md, listed in `signoff/pending`).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its source, the trim procedure step by step, the supply current by code, the power-down figures, the pins' layers and places, the macro's area and the main curves.

## Model

`skirl/model.py` models the macro from block benches that its command bench (model in `signoff/skirl.toml`) runs at each corner through the sign-off's header and netlist: the core as a two-port between its source and drain nodes at every code (with its pair current, gate boost and short-circuit noise), the tank and La alone, the buffer with its gate loads, and the core on its tank and buffer at large signal. The design equations join them into the port-to-source step-up of La, the drain step-up and the buffer's gain, the noise figure with one line for each source, S11, and the input compression. The same bench simulates the whole macro at the trimmed code, and the row model_gain holds the model's gain to within 0.5 dB of it. The project's row trim_step holds the model's least gain step between neighbouring codes at 0.05 dB, so that the trim table keeps its order, and the planted trim-weight fault fails it. The model's intercept comes from two-tone runs of the same blocks, once with the source nodes' common mode held and once on the source network, whose output products it splits into the terms of the pair, the buffer, the source common mode and the source node's feedback. The same bench runs the two-tone bench's deck on the whole macro, and the project's row model_iip3 holds the model's intercept to within 2 dB of it. In the whole run named under Results the model's intercept lies 0.04 to 0.19 dB from the two-tone of the whole macro (-4.02 against -4.06 dBm at typ, blocks and macro extracted), and the buffer's term is the largest at every corner, 2.0 to 2.7 dB under the sum, with the source common mode's next at 6.5 to 12 dB under it. `make model-sweep` records the model against supply and temperature.

## Views

Three views are made for a receiver's own design work, and the datasheet's section Views tells how to use them.

- `views/skirl.va`, a Verilog-A behavioural view of the whole macro (input match, band-shaped gain against trim code, third-order nonlinearity and compression, noise, output drive, supply current and power-down), compiled by OpenVAF with `make view` into build/skirl_view.osdi.
- `views/skirl_pins.sv`, a SystemVerilog model of the pins (pwrdn and the trim code in, the gain in dB and the supply current out as reals, NaN and an x flag on an unknown input level) for the receiver's logic.
- Touchstone files of the extracted macro at each corner and at the trimmed code, written by `make touchstone` into build/ with scikit-rf (not committed).

Both the Verilog-A view and the pin model include `views/skirl_params.vh`, which `make views` generates from the model bench at the four corners and which is committed. The command bench view compares the Verilog-A view with the extracted macro in the gain fixture at each corner, and the command bench pins runs the pin model in Icarus against the parameter file.

In the whole run named under Results (the Verilog-A view against the extracted macro, at the code that the transistors' trim step chose), the view's gain lies 0.03 to 0.20 dB from the transistors' at 2.44 GHz and 0.03 to 0.22 dB at 2.40 and 2.48 GHz, its worst S11 0.0002 to 2.65 dB (slow_hot), its NF 0.12 to 0.23 dB and its IIP3 0.03 to 0.21 dB. The supply currents agree exactly in both modes, because the view's table holds the same operating points of the macro in the same fixture. The pin model differed from the parameter file in none of its 200 cases. The typical Touchstone file's differential S11 at 2.44 GHz reads back within 0.001 dB of the sparam bench's figure from the same run (`tests/test_touchstone.py`).

## Layout

The macro (skirl_macro) is one layout of three drawn blocks: the core (the pair, R1, Cc, the gate feeds and the whole bias, `layout/skirl_core.tcl`), the tank block (the tank capacitors Ct and the damping resistors, `layout/skirl_tank.tcl`) and the buffer (`layout/skirl_buffer.tcl`). `layout/skirl_macro.tcl` places them on one axis, the core at the bottom, the tank above it and the buffer at the top, and joins them with straight wires. The helpers that the scripts share are in `layout/draw.tcl`. `make layout` builds every GDS into build/, `make lef` writes the macro's LEF abstract from its layout, and `make layout-png` draws the pictures. The macro is 104.00 x 169.03 um (17579 um2, figure skirl_macro.area_um2 of `signoff run signoff/skirl_macro.toml`), the core 97.96 x 86.60 um, the tank block 50.82 x 43.89 um and the buffer 37.96 x 33.91 um.

<img src="doc/skirl_macro_layout.png" alt="skirl_macro layout" width="400">

The four coils sit outside the macro. The source pins sp and sn are TopMetal2 leads on the east and west edges, each landing on its source bus through plates and arrays of cuts, and the drain pins dp and dn are tabs of the tank capacitors' TopMetal1 plates on the west and east edges, so the tank's circulating current does not pass through the wires to the pair. The bias and control pins (iref, trim3 to trim0, pwrdn) and the supply pins lie on the south edge, and the outputs on the north edge. The datasheet gives every pin's layer and place.

A capacitance-only extraction leaves out the leads' resistance. `python3 -m layout.leads` (part of `make rules`) solves the current flow through each lead's drawn metal and cuts on a 0.1 um grid, with the kit's typical sheet and cut resistances, and fails when a lead is over 0.3 ohm or when the top level's lead resistor differs from it by more than 5 milliohm. The leads are 0.1878 ohm (sp), 0.2709 ohm (sn) and 0.0832 ohm (dp, dn), and `cells/skirl.spice` places these resistors between the coils and the macro, with the 10 fF estimates of the wires to the tank coils and the mixer that lie outside the macro.

The pair is drawn as interleaved two-finger units between shorted dummies, with its drains on metal4 over the top of the fingers and its sources on metal3 over the bottom. The replica sits beside the pair in the same orientation. The reference diode, the DAC legs and the side branch's leg are 41 units of 1/1 um in one common-centroid group, the pmos mirror is a common-centroid row of 8 um fingers in one n-well with the side branch's pmos, and R1 and the replica resistor are built from one rsil unit of 0.5 x 31 um. The tank block holds its capacitors at its outer corners and its damping strips on the axis, mirrored. The buffer draws each follower as eight two-finger units and each sink as two, both sides interleaved between dummies. Every N+ area lies within 13.7 um of a substrate tie (`make rules`).

The schematics are written in the drawn units, so that LVS compares device for device. Each block has a configuration of its own (`signoff/skirl_core.toml`, `signoff/skirl_tank.toml`, `signoff/skirl_buffer.toml`, `signoff/skirl_macro.toml`) with DRC, LVS, the capacitance-only extraction and one gain row, the macro's also with the LEF check, and `signoff/skirl.toml` simulates the macro's extraction in every bench of the whole macro.

## Results

The figures below come from one whole `signoff run signoff/skirl.toml` of commit e8402cb, made on 2026-12-24 by `.ci/run` in the working copy (layout, LEF, Touchstone files, tests, rules and the Verilog-A view before it), whose last line was SIGNOFF PASS (38 of 38 spec items, 3 of 3 planted faults). The runs of `signoff/skirl_core.toml`, `signoff/skirl_tank.toml`, `signoff/skirl_buffer.toml` and `signoff/skirl_macro.toml` of the same commit also ended SIGNOFF PASS. They were made with the kit ihp-sg13g2 (which states no revision; its model and rule files hash to 04ef5895236b), ngspice 45, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 (Python module 0.30.12) and signoff 1.6c. No circuit, layout script, bench, view or configuration of the sign-off changed after that commit.

Every bench that holds the whole macro simulates the macro's capacitance-only extraction, with the coils, the lead resistors and the outside wire estimates of the top level. The sign-off's own tables call these figures "schematic", because the coils have no layout, so the netlist column names the extraction. The buffer row comes from a block bench of the core, tank and buffer, each from its own extraction, and the rows model_gain, model_iip3, p1db and trim_step come from the model bench, whose model takes its parameters from block benches of the blocks' extractions. The table was made from that run's values by `python3 -m skirl.results`. A range is the spread over the 20 mismatch draws. Rows whose description starts with "project" are the project's own checks. Stretch rows gate nothing.

| row | limit | unit | typ | slow_hot | slow_cold | fast_cold | netlist |
|---|---|---|---|---|---|---|---|
| gain | ≥ 12 | dB | 14.29 | 13.59 | 14.09 | 14.37 | schematic, skirl_macro extracted |
| s11 | ≤ -8 | dB | -20.59 | -27.53 | -17.06 | -14.03 | schematic, skirl_macro extracted |
| nf | ≤ 6.5 | dB |  | 5.769 |  |  | schematic, skirl_macro extracted |
| iip3 | ≥ -16 | dBm | -4.062 | -4.434 | -3.182 | -3.222 | schematic, skirl_macro extracted |
| iip3_typ | ≥ -12 (stretch) | dBm | -4.062 |  |  |  | schematic, skirl_macro extracted |
| mu | ≥ 1 |  | 1.603 | 1.565 | 1.698 | 1.653 | schematic, skirl_macro extracted |
| trimmed_gain | ≥ 13 and ≤ 15 | dB | 14.23 to 14.47 | 13.54 to 13.81 | 14.06 to 14.35 | 14.32 to 14.42 | schematic, skirl_macro extracted |
| untrimmed_gain | none (stretch) | dB | 14.34 to 14.8 | 13.47 to 13.92 | 13.9 to 14.44 | 13.9 to 14.4 | schematic, skirl_macro extracted |
| power | ≤ 6 | mW | 3.215 |  |  |  | schematic, skirl_macro extracted |
| function_typ | ≥ 12 | dB | 14.27 |  |  |  | schematic, skirl_macro extracted |
| function | ≥ 12 | dB | 14.27 | 13.51 | 14.04 | 14.37 | schematic, skirl_macro extracted |
| model_gain | ≤ 0.5 | dB | 0.01668 | 0.149 | 0.1018 | 0.1471 | model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted |
| p1db | ≥ -26 (stretch) | dBm | -12.88 | -13.42 | -11.61 | -11.74 | model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted |
| vb_margin | ≥ 0.2 | V | 0.4236 | 0.205 | 0.298 | 0.6449 | schematic, skirl_macro extracted |
| mu_cm | ≥ 1.5 |  | 1.638 | 1.595 | 1.742 | 1.695 | schematic, skirl_macro extracted |
| buffer_gain | ≥ -2.6 | dB | -1.72 | -1.837 | -1.299 | -1.539 | schematic, skirl_core and skirl_tank and skirl_buffer extracted |
| poly_noise | ≥ 1 |  | 1 | 1 |  |  | schematic, skirl_macro extracted |
| code_gain | none (stretch) |  | 6 | 7 | 7 | 9 | schematic, skirl_macro extracted |
| code_sparam | none (stretch) |  | 6 | 7 | 7 | 9 | schematic, skirl_macro extracted |
| code_noise | none (stretch) |  | 6 | 7 | 7 | 9 | schematic, skirl_macro extracted |
| code_twotone | none (stretch) |  | 6 | 7 | 7 | 9 | schematic, skirl_macro extracted |
| code_tone | none (stretch) |  | 6 | 7 | 7 | 9 | schematic, skirl_macro extracted |
| cm_decay | ≤ 1 | mV | 0.2471 | 0.223 | 0.2039 | 0.2103 | schematic, skirl_macro extracted |
| trim_step | ≥ 0.05 | dB | 0.1119 | 0.1128 | 0.1137 | 0.1045 | model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted |
| model_iip3 | ≤ 2 | dB | 0.03929 | 0.1275 | 0.0563 | 0.1895 | model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted |
| power_aim | ≤ 3.3 | mW | 3.215 |  |  |  | schematic, skirl_macro extracted |
| power_fast | ≤ 4.5 | mW |  |  |  | 4.122 | schematic, skirl_macro extracted |
| nf_margin | ≤ 5.8 | dB |  | 5.769 |  |  | schematic, skirl_macro extracted |
| trimmed_margin | ≥ 13.4 and ≤ 14.6 | dB | 14.23 to 14.47 | 13.54 to 13.81 | 14.06 to 14.35 | 14.32 to 14.42 | schematic, skirl_macro extracted |
| s11_margin | ≤ -12 | dB | -20.59 | -27.53 | -17.06 | -14.03 | schematic, skirl_macro extracted |
| band_low | ≥ 13 | dB | 14.36 | 13.99 | 14.39 | 14.21 | schematic, skirl_macro extracted |
| band_high | ≥ 13 | dB | 14.1 | 13.1 | 13.7 | 14.43 | schematic, skirl_macro extracted |
| iip3_margin | ≥ -6 | dBm | -4.062 | -4.434 | -3.182 | -3.222 | schematic, skirl_macro extracted |
| mu_margin | ≥ 1.5 |  | 1.603 | 1.565 | 1.698 | 1.653 | schematic, skirl_macro extracted |
| pd_current | ≤ 1 | uA | 0.04078 | 0.08879 | 0.004394 | 0.02133 | schematic, skirl_macro extracted |
| wake_time | ≤ 500 | ns | 129.8 | 147.8 | 139.8 | 91.84 | schematic, skirl_macro extracted |
| wake_aim | ≤ 200 (stretch) | ns | 129.8 | 147.8 | 139.8 | 91.84 | schematic, skirl_macro extracted |
| pd_iref | ≥ 0 | V | 0.007038 | 0.009837 | 0.008347 | 0.005627 | schematic, skirl_macro extracted |
| view_gain | ≤ 0.5 | dB | 0.0261 | 0.1794 | 0.1236 | 0.195 | schematic, skirl_macro extracted |
| view_band_low | ≤ 1 | dB | 0.0866 | 0.1274 | 0.0785 | 0.2241 | schematic, skirl_macro extracted |
| view_band_high | ≤ 1 | dB | 0.0273 | 0.2173 | 0.1585 | 0.1582 | schematic, skirl_macro extracted |
| view_s11 | ≤ 3 | dB | 0.6543 | 2.649 | 0.4662 | 0.0002 | schematic, skirl_macro extracted |
| view_nf | ≤ 0.5 | dB | 0.174 | 0.2344 | 0.188 | 0.1179 | schematic, skirl_macro extracted |
| view_iip3 | ≤ 2 | dB | 0.1275 | 0.02877 | 0.06778 | 0.2065 | schematic, skirl_macro extracted |
| view_supply | ≤ 5 | % | 0 | 0 | 0 | 0 | schematic, skirl_macro extracted |
| view_pd | ≤ 5 | % | 0 | 0 | 0 | 0 | schematic, skirl_macro extracted |
| pin_model | ≤ 0 |  | 0 | 0 | 0 | 0 | configured |

Corners: typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C, passives wcs), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs). The noise figure is taken at slow_hot and the supply power at typ only, as the specification asks.

Each drawn block's configuration found no DRC violation and an LVS match (core 81 devices and 17 ports, tank block 6 and 4, buffer 26 and 7, macro 113 and 14), and its own gain row held at typ, slow_hot and fast_cold: core_gain 14.42, 13.65 and 14.38 dB (core extracted, the rest schematic), tank_gain 14.41, 13.61 and 14.40 dB, buffer_block_gain -1.72, -1.84 and -1.54 dB, and macro_gain 14.29, 13.59 and 14.37 dB. The macro's LEF passed the sign-off's lef check, and the core's layout fault and the buffer's missing-via fault were each caught by LVS. `make rules` found no violation on any of the four layouts, with every N+ area within 13.7 um of a tie, and the leads at 0.19 to 0.27 ohm (sp, sn) and 0.083 ohm (dp, dn). runs/physical.md keeps these figures with the capacitance of each RF net.

The records under `runs/` were made from the same circuits and name their commit, the kit and the tools. The gain moves 2.20 dB/V with the code held (runs/supply.md), and 300 mismatch draws at slow_hot trim to 13.47 to 13.81 dB (runs/mismatch_slow_hot.md). The two-tone at typ gives an IIP3 of -4.06 dBm at code 6, from the stronger product at 2.43 GHz (runs/twotone_extracted.md). Drawing the tank and buffer cost about 0.23 dB of buffer gain (its extracted outputs carry 25 fF each) and moved the tank, so Ct was cut from 18.6 to 17.6 um, which brought the codes back to those of the drawn core alone (6 at typ, 7 at slow_hot and slow_cold, 9 at fast_cold). The NF at slow_hot rose from 5.65 to 5.77 dB against the project's 5.8 dB, and the IIP3 fell from -2.7 to -4.1 dBm at typ against the project's -6 dBm. The crossings are in runs/crossings.md, the curves in runs/curves.md and the model against supply and temperature in runs/model_sweep.md. The key rows on the schematics and on the extraction of the same commit stand side by side in runs/layout_cost.md (`make layout-cost`): the extraction moves the trimmed gain by -0.11 to +0.14 dB, tilts the band by about 0.4 dB towards its lower edge, lowers mu by about 0.06 and the IIP3 by 1.5 to 1.9 dB, and the NF at slow_hot reads 0.29 dB lower on the extraction than on the schematics (the cause was not traced).

Open items are in `signoff/pending`, which CI prints. It holds one item: the power-down current at the leakage crossing of ff and 85 C (1.91 uA at 1.32 V against 1 uA), with three attempts in runs/powerdown_leakage.md.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches at every corner, holds each figure to the specification and plants the faults in `tests/faults/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up a fresh machine and run the sign-off:

    make setup signoff

Set up a fresh machine and run the tests:

    make setup touchstone test

The tests read back a Touchstone file, so `make touchstone` (which builds the layout first) comes before them.

`make signoff` builds every layout and the LEF, measures them with `make rules`, compiles the Verilog-A view, and runs the configurations of the core, the tank block, the buffer and the macro (DRC, LVS, extraction, each block's own gain row, and the macro's LEF check) and then `signoff/skirl.toml` (every row of the specification, with the extracted macro). `.ci/run` builds the layouts and the LEF, writes the Touchstone files, runs the tests, prints the pending list, measures the layouts, compiles the Verilog-A view, and fails unless all five configurations end SIGNOFF PASS or SIGNOFF OPEN.

Records that CI does not make are kept under `runs/`, each with the command that made it. The line under each record's title names the date, the commit (and whether the tree held uncommitted changes), the kit's revision and the versions of ngspice, Magic, Netgen, KLayout and signoff, each asked of the tool itself. A record is not written when any of them cannot be read.

| Target | Record |
|---|---|
| `make sweep` | gain against trim code at the four corners, and the drift of the code-8 gain from the tester's conditions (runs/code_sweep.md) |
| `make table` | renews the trim table in `benches/trim.inc` from the model's gain against code at typical |
| `make supply` | gain against supply with the code held (runs/supply.md) |
| `make mismatch` | trimmed gain over 300 mismatch draws at slow_hot (runs/mismatch_slow_hot.md) |
| `make crossings` | the shortest benches at the crossings of the corners, from `runs/crossings.toml` (runs/crossings.md) |
| `make twotone-extracted` | the sign-off's two-tone bench at typ with the extracted macro: trim code, IIP3 and the spectrum lines from the bench's raw file (runs/twotone_extracted.md) |
| `make curves` | gain and differential S11 against frequency at typ, and the noise figure against frequency at typ and slow_hot, from `runs/curves.toml` (runs/curves.md) |
| `make model-sweep` | the model bench at typ against supply and against temperature, with the code held, and the model at every code (runs/model_sweep.md) |
| `make views` | the model bench at the four corners, into the views' parameter file (views/skirl_params.vh) |
| `make view` | compiles the Verilog-A view with OpenVAF (build/skirl_view.osdi) |
| `make touchstone` | the four-port S-parameters of the extracted macro at each corner (build/skirl_CORNER.s4p) |
| `make trimmed` | the trim bench with 20 mismatch draws at each corner, every draw's code and gains (runs/trimmed_gain.md) |
| `make current` | supply current at every code and corner, from the operating point of the current bench (runs/supply_current.md) |
| `make physical` | verdict, DRC count, LVS counts, area, wiring and the capacitance of each RF net of the core, tank, buffer and macro, from the last whole sign-off run of each, and the lead resistances of the macro's GDS (runs/physical.md) |
| `make layout-cost` | the key figures at the corners where they are judged, on the schematics and on the extraction, with their difference (runs/layout_cost.md) |
| `make plots` | draws the curves of these records as PNG files into doc/ with `doc/plots.py`, and fails on a missing or unreadable record |

`make rules` measures two layout rules on each block's GDS and the macro's with the klayout Python module: the latch-up tie distance (LU.b, every part of N+ active in the substrate within 20 um of a p+ substrate tie) and the space beside wide Metal1 to Metal5 and TopMetal2 lines. It prints one figure a line and the place of each violation, and exits non-zero on a violation or on a layout it cannot check. It then runs `python3 -m layout.leads` on the macro (see Layout).

The measurement code in `skirl/` (raw-file reading, two-tone intercept, noise figure and its shares, worst of a band, S-parameter post, trim procedure, the model's arithmetic on a matched common-gate stage whose gain and noise figure are known by hand, its reading of block-bench output and of the top level's coils and leads, the model's split of the two-tone products, the records' provenance line, the views' parameter file and its generator, the view and pin benches' comparisons, the Touchstone writer, and the parsing of sign-off reports, extracted netlists and `signoff sim` output) and the lead resistances of `layout/leads.py`, checked on small GDS files with hand answers, are product code with pytest cases in `tests/`, whose inputs written here are in `tests/cases/`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, the macro of the drawn blocks, and the top level with the coils |
| benches/ | ngspice decks, the shared fixture, the trim step |
| skirl/ | measurement code, the trim procedure, the model, the code sweep, the records and the results table, the views' generator and benches, the Touchstone writer |
| layout/ | the Magic scripts of the core, the tank block, the buffer and the macro, their shared helpers, the LEF script, the plot script, the rule measurement and the lead resistance |
| signoff/ | the locked limits copies, the five configurations, the pending list |
| tests/ | pytest cases, `tests/cases/` for inputs written here, `tests/faults/` for planted patches |
| doc/ | datasheet, design review table, design failure notes, the layout pictures, the plot script and its pictures |
| views/ | the Verilog-A view, the SystemVerilog pin model and their generated parameter file |
| runs/ | results of make targets that CI does not run, the crossings and curves configurations, and recorded attempts |
