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

The code is chosen once, at production test, at 27 C and 1.20 V. The tester reads the gain at code 8 and stores the code whose predicted gain (that reading plus the offset of the code from code 8) is nearest 14.35 dB. The aim lies 0.35 dB above 14 dB, in the middle of the drift of the gain with the code held from the tester's conditions: -0.69 dB to slow_hot, -0.14 dB to slow_cold and +0.03 dB to fast_cold (code 8, extracted core, no mismatch, runs/code_sweep.md). The table of 16 offsets is the model's gain against code at typical (27 C and 1.20 V) relative to code 8, generated into `benches/trim.inc` by `make table`, and every bench runs that file first. `skirl/trim.py` reads the same table. The part then runs at the stored code at any supply and temperature, and every bench holds that code at its own corner.

## Power-down

With pwrdn at vdd the macro draws 0.004 to 0.090 uA from vdd at the four corners, read 2 us after pwrdn rises with the reference still on from a supply of its own, and the iref pin sits 6 to 10 mV above vss. After pwrdn falls, a -40 dBm tone is within 0.5 dB of its settled gain and the outputs within 10 mV of their settled level in 90 to 146 ns (benches/powerdown.sp, whole run below, extracted core). The wake-up run starts from power-down entered with the supply ramp, where the switches hold every bias node at a rail. At the leakage crossing (ff, 1.32 V, 85 C) the macro draws 1.90 uA (1.68 uA at 1.08 V), over the 1 uA held at the corners, because the pair and the buffer sinks leak at a gate-source voltage of zero (runs/crossings.md, three attempts in runs/powerdown_leakage.md, listed in `signoff/pending`).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its source, the trim procedure step by step, the supply current by code, the power-down figures, the core's area and the main curves.

## Model

`skirl/model.py` models the macro from block benches that its command bench (model in `signoff/skirl.toml`) runs at each corner through the sign-off's header and netlist: the core as a two-port between its source and drain nodes at every code (with its pair current, gate boost and short-circuit noise), the tank and La alone, the buffer with its gate loads, and the core on its tank and buffer at large signal. The design equations join them into the port-to-source step-up of La, the drain step-up and the buffer's gain, the noise figure with one line for each source, S11, and the input compression and intercept. The same bench simulates the whole macro at the trimmed code, and the row model_gain holds the model's gain to within 0.5 dB of it. The project's row trim_step holds the model's least gain step between neighbouring codes at 0.05 dB, so that the trim table keeps its order, and the planted trim-weight fault fails it. The model's intercept comes from a single-tone describing gain, which leaves out the products of the 10 MHz difference tone, and reads 1.0 to 2.4 dB above the two-tone bench over the four corners (-2.8 against -4.1 dBm at typ, whole run below, extracted blocks and macro), so the intercept rows are judged on the two-tone bench only (see the datasheet). `make model-sweep` records the model against supply and temperature.

## Layout

The macro (skirl_macro) is one layout of three drawn blocks: the core (the pair, R1, Cc, the gate feeds and the whole bias, `layout/skirl_core.tcl`), the tank block (the tank capacitors Ct and the damping resistors, `layout/skirl_tank.tcl`) and the buffer (`layout/skirl_buffer.tcl`). `layout/skirl_macro.tcl` places them on one axis, the core at the bottom, the tank above it and the buffer at the top, and joins them with straight wires. The helpers that the scripts share are in `layout/draw.tcl`. `make layout` builds every GDS into build/, `make lef` writes the macro's LEF abstract from its layout, and `make layout-png` draws the pictures. The macro is 104.00 x 169.03 um (17579 um2, figure skirl_macro.area_um2 of `signoff run signoff/skirl_macro.toml`), the core 97.96 x 86.60 um, the tank block 50.82 x 43.89 um and the buffer 37.96 x 33.91 um.

<img src="doc/skirl_macro_layout.png" alt="skirl_macro layout" width="400">

The four coils sit outside the macro. The source pins sp and sn are TopMetal2 leads on the east and west edges, each landing on its source bus through plates and arrays of cuts, and the drain pins dp and dn are tabs of the tank capacitors' TopMetal1 plates on the west and east edges, so the tank's circulating current does not pass through the wires to the pair. The bias and control pins (iref, trim3 to trim0, pwrdn) and the supply pins lie on the south edge, and the outputs on the north edge. The datasheet gives every pin's layer and place.

A capacitance-only extraction leaves out the leads' resistance. `python3 -m layout.leads` (part of `make rules`) solves the current flow through each lead's drawn metal and cuts on a 0.1 um grid, with the kit's typical sheet and cut resistances, and fails when a lead is over 0.3 ohm or when the top level's lead resistor differs from it by more than 5 milliohm. The leads are 0.1878 ohm (sp), 0.2709 ohm (sn) and 0.0832 ohm (dp, dn), and `cells/skirl.spice` places these resistors between the coils and the macro, with the 10 fF estimates of the wires to the tank coils and the mixer that lie outside the macro.

The pair is drawn as interleaved two-finger units between shorted dummies, with its drains on metal4 over the top of the fingers and its sources on metal3 over the bottom. The replica sits beside the pair in the same orientation. The reference diode, the DAC legs and the side branch's leg are 41 units of 1/1 um in one common-centroid group, the pmos mirror is a common-centroid row of 8 um fingers in one n-well with the side branch's pmos, and R1 and the replica resistor are built from one rsil unit of 0.5 x 31 um. The tank block holds its capacitors at its outer corners and its damping strips on the axis, mirrored. The buffer draws each follower as eight two-finger units and each sink as two, both sides interleaved between dummies. Every N+ area lies within 13.7 um of a substrate tie (`make rules`).

The schematics are written in the drawn units, so that LVS compares device for device. Each block has a configuration of its own (`signoff/skirl_core.toml`, `signoff/skirl_tank.toml`, `signoff/skirl_buffer.toml`, `signoff/skirl_macro.toml`) with DRC, LVS, the capacitance-only extraction and one gain row, the macro's also with the LEF check, and `signoff/skirl.toml` simulates the macro's extraction in every bench of the whole macro.

## Results

The figures below come from one whole `signoff run signoff/skirl.toml` of the circuits in this commit, made on 2026-12-24 (verdict SIGNOFF PASS), with `make layout` run before it. Every bench that holds the whole macro simulates skirl_core from its capacitance-only extraction and the coils, tank and buffer from their schematics. The buffer row comes from a block bench of the buffer and tank schematics, biased by the extracted core. The sign-off's own tables call these figures "schematic", because some cells of each run are schematics, so the netlist column names the extracted core. The rows model_gain, p1db and trim_step come from the model bench, whose model takes its parameters from block benches of the same netlists. The table was made from that run's values by `python3 -m skirl.results`. A range is the spread over the 20 mismatch draws. Rows whose description starts with "project" are the project's own checks: the design review's findings, the trim table's order, the margins kept from the design before the power work, the power aim and the power-down rows. Stretch rows gate nothing. The run's last line was SIGNOFF PASS, with 28 of 28 spec items and 3 of 3 planted faults passed.

| row | limit | unit | typ | slow_hot | slow_cold | fast_cold | netlist |
|---|---|---|---|---|---|---|---|
| gain | ≥ 12 | dB | 14.31 | 13.71 | 14.24 | 14.38 | schematic, skirl_core extracted |
| s11 | ≤ -8 | dB | -20.15 | -23.81 | -15.84 | -14.17 | schematic, skirl_core extracted |
| nf | ≤ 6.5 | dB |  | 5.651 |  |  | schematic, skirl_core extracted |
| iip3 | ≥ -16 | dBm | -2.665 | -3.072 | -1.691 | -1.906 | schematic, skirl_core extracted |
| iip3_typ | ≥ -12 (stretch) | dBm | -2.665 |  |  |  | schematic, skirl_core extracted |
| mu | ≥ 1 |  | 1.682 | 1.637 | 1.79 | 1.737 | schematic, skirl_core extracted |
| trimmed_gain | ≥ 13 and ≤ 15 | dB | 14.17 to 14.45 | 13.58 to 13.78 | 14.13 to 14.3 | 14.24 to 14.47 | schematic, skirl_core extracted |
| untrimmed_gain | none (stretch) | dB | 14.47 to 14.86 | 13.34 to 13.71 | 13.82 to 14.29 | 14.16 to 14.59 | schematic, skirl_core extracted |
| power | ≤ 6 | mW | 3.215 |  |  |  | schematic, skirl_core extracted |
| function_typ | ≥ 12 | dB | 14.28 |  |  |  | schematic, skirl_core extracted |
| function | ≥ 12 | dB | 14.28 | 13.63 | 14.18 | 14.39 | schematic, skirl_core extracted |
| model_gain | ≤ 0.5 | dB | 0.007182 | 0.006288 | 0.004852 | 0.006327 | model, blocks schematic, skirl_core extracted |
| p1db | ≥ -26 (stretch) | dBm | -11.58 | -12.09 | -10.07 | -10.55 | model, blocks schematic, skirl_core extracted |
| vb_margin | ≥ 0.2 | V | 0.4236 | 0.205 | 0.298 | 0.6449 | schematic, skirl_core extracted |
| mu_cm | ≥ 1.5 |  | 1.691 | 1.643 | 1.803 | 1.751 | schematic, skirl_core extracted |
| buffer_gain | ≥ -2.6 | dB | -1.493 | -1.583 | -1.099 | -1.343 | schematic |
| poly_noise | ≥ 1 |  | 1 | 1 |  |  | schematic, skirl_core extracted |
| code_gain | none (stretch) |  | 6 | 9 | 9 | 8 | schematic, skirl_core extracted |
| code_sparam | none (stretch) |  | 6 | 9 | 9 | 8 | schematic, skirl_core extracted |
| code_noise | none (stretch) |  | 6 | 9 | 9 | 8 | schematic, skirl_core extracted |
| code_twotone | none (stretch) |  | 6 | 9 | 9 | 8 | schematic, skirl_core extracted |
| code_tone | none (stretch) |  | 6 | 9 | 9 | 8 | schematic, skirl_core extracted |
| cm_decay | ≤ 1 | mV | 0.08418 | 0.07791 | 0.07888 | 0.07188 | schematic, skirl_core extracted |
| trim_step | ≥ 0.05 | dB | 0.1151 | 0.1176 | 0.1167 | 0.1055 | model, blocks schematic, skirl_core extracted |
| power_aim | ≤ 3.3 | mW | 3.215 |  |  |  | schematic, skirl_core extracted |
| power_fast | ≤ 4.5 | mW |  |  |  | 4.011 | schematic, skirl_core extracted |
| nf_margin | ≤ 5.8 | dB |  | 5.651 |  |  | schematic, skirl_core extracted |
| trimmed_margin | ≥ 13.4 and ≤ 14.6 | dB | 14.17 to 14.45 | 13.58 to 13.78 | 14.13 to 14.3 | 14.24 to 14.47 | schematic, skirl_core extracted |
| s11_margin | ≤ -12 | dB | -20.15 | -23.81 | -15.84 | -14.17 | schematic, skirl_core extracted |
| band_low | ≥ 13 | dB | 14.45 | 14.16 | 14.61 | 14.25 | schematic, skirl_core extracted |
| band_high | ≥ 13 | dB | 14.07 | 13.18 | 13.81 | 14.43 | schematic, skirl_core extracted |
| iip3_margin | ≥ -6 | dBm | -2.665 | -3.072 | -1.691 | -1.906 | schematic, skirl_core extracted |
| mu_margin | ≥ 1.5 |  | 1.682 | 1.637 | 1.79 | 1.737 | schematic, skirl_core extracted |
| pd_current | ≤ 1 | uA | 0.04056 | 0.09042 | 0.004321 | 0.02118 | schematic, skirl_core extracted |
| wake_time | ≤ 500 | ns | 129.8 | 145.8 | 135.8 | 89.84 | schematic, skirl_core extracted |
| wake_aim | ≤ 200 (stretch) | ns | 129.8 | 145.8 | 135.8 | 89.84 | schematic, skirl_core extracted |
| pd_iref | ≥ 0 | V | 0.007038 | 0.009837 | 0.008347 | 0.005627 | schematic, skirl_core extracted |

Corners: typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C, passives wcs), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs). The noise figure is taken at slow_hot and the supply power at typ only, as the specification asks.

The whole `signoff run signoff/skirl_core.toml` of the same commit ended SIGNOFF PASS: no DRC violation, an LVS match of 81 devices and 13 ports, 475.7 fF of extracted wiring, an area of 8483 um2, and the row core_gain at 14.31 dB (typ), 13.71 dB (slow_hot) and 14.38 dB (fast_cold), with the layout fault caught by LVS. `make rules` on the same layout found no violation, with every N+ area within 13.7 um of a tie.

The records under `runs/` were made from the same circuits: the gain moves 2.14 dB/V with the code held (runs/supply.md), 300 mismatch draws at slow_hot trim to 13.47 to 13.80 dB (runs/mismatch_slow_hot.md), and at the crossings every row is met except the power-down current at the two crossings of ff with 85 C (runs/crossings.md).

The two-tone at typ gives an IIP3 of -2.67 dBm at code 6, from the stronger product at 2.43 GHz (runs/twotone_extracted.md). At 2.44 GHz the curves give a gain of 14.31 dB and an S11 of -21.0 dB at typ, and a noise figure of 5.65 dB at slow_hot (runs/curves.md). Both records simulate the extracted core, and `make plots` draws them with the code sweep into doc/. The buffer was chosen from the scratch runs in runs/buffer_power.md, and the cause of the unequal two-tone products is traced in runs/twotone_asymmetry.md (schematic runs of the design before the power work).

Open items are in `signoff/pending`, which CI prints. At this commit it holds two items: the power-down current at the leakage crossing, and the RF leads' resistance of the design review's finding P4, which waits for the buffer, the tank and the macro to be drawn.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches at every corner, holds each figure to the specification and plants the faults in `tests/faults/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up a fresh machine and run the sign-off:

    make setup signoff

Set up a fresh machine and run the tests:

    make setup test

`make signoff` builds every layout and the LEF, measures them with `make rules`, and runs the configurations of the core, the tank block, the buffer and the macro (DRC, LVS, extraction, each block's own gain row, and the macro's LEF check) and then `signoff/skirl.toml` (every row of the specification, with the extracted macro). `.ci/run` runs the tests, prints the pending list, builds and measures the layouts, and fails unless all five configurations end SIGNOFF PASS or SIGNOFF OPEN.

Records that CI does not make are kept under `runs/`, each with the command that made it. The line under each record's title names the date, the commit (and whether the tree held uncommitted changes), the kit's revision and the versions of ngspice, Magic, Netgen, KLayout and signoff, each asked of the tool itself. A record is not written when any of them cannot be read.

| Target | Record |
|---|---|
| `make sweep` | gain against trim code at the four corners, and the drift of the code-8 gain from the tester's conditions (runs/code_sweep.md) |
| `make table` | renews the trim table in `benches/trim.inc` from the model's gain against code at typical |
| `make supply` | gain against supply with the code held (runs/supply.md) |
| `make mismatch` | trimmed gain over 300 mismatch draws at slow_hot (runs/mismatch_slow_hot.md) |
| `make crossings` | the shortest benches at the crossings of the corners, from `runs/crossings.toml` (runs/crossings.md) |
| `make twotone-extracted` | the sign-off's two-tone bench at typ with the extracted core: trim code, IIP3 and the spectrum lines from the bench's raw file (runs/twotone_extracted.md) |
| `make curves` | gain and differential S11 against frequency at typ, and the noise figure against frequency at typ and slow_hot, from `runs/curves.toml` (runs/curves.md) |
| `make model-sweep` | the model bench at typ against supply and against temperature, with the code held (runs/model_sweep.md) |
| `make trimmed` | the trim bench with 20 mismatch draws at each corner, every draw's code and gains (runs/trimmed_gain.md) |
| `make current` | supply current at every code and corner, from the operating point of the current bench (runs/supply_current.md) |
| `make physical` | verdict, DRC count, LVS counts, area, wiring and the capacitance of each RF net of the core, tank, buffer and macro, from the last whole sign-off run of each, and the lead resistances of the macro's GDS (runs/physical.md) |
| `make layout-cost` | the key figures at the corners where they are judged, on the schematics and on the extraction, with their difference (runs/layout_cost.md) |
| `make plots` | draws the curves of these records as PNG files into doc/ with `doc/plots.py`, and fails on a missing or unreadable record |

`make rules` measures two layout rules on each block's GDS and the macro's with the klayout Python module: the latch-up tie distance (LU.b, every part of N+ active in the substrate within 20 um of a p+ substrate tie) and the space beside wide Metal1 to Metal5 and TopMetal2 lines. It prints one figure a line and the place of each violation, and exits non-zero on a violation or on a layout it cannot check. It then runs `python3 -m layout.leads` on the macro (see Layout).

The measurement code in `skirl/` (raw-file reading, two-tone intercept, noise figure and its shares, worst of a band, S-parameter post, trim procedure, the model's arithmetic on a matched common-gate stage whose gain and noise figure are known by hand, its reading of block-bench output and of the top level's coils and leads, the records' provenance line, and the parsing of sign-off reports, extracted netlists and `signoff sim` output) and the lead resistances of `layout/leads.py`, checked on small GDS files with hand answers, are product code with pytest cases in `tests/`, whose inputs written here are in `tests/cases/`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, the macro of the drawn blocks, and the top level with the coils |
| benches/ | ngspice decks, the shared fixture, the trim step |
| skirl/ | measurement code, the trim procedure, the model, the code sweep, the records and the results table |
| layout/ | the Magic scripts of the core, the tank block, the buffer and the macro, their shared helpers, the LEF script, the plot script, the rule measurement and the lead resistance |
| signoff/ | the locked limits copies, the five configurations, the pending list |
| tests/ | pytest cases, `tests/cases/` for inputs written here, `tests/faults/` for planted patches |
| doc/ | datasheet, design review table, design failure notes, the layout pictures, the plot script and its pictures |
| runs/ | results of make targets that CI does not run, the crossings and curves configurations, and recorded attempts |
