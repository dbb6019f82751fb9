SKIRL 2.4 GHz differential low-noise amplifier
===============================================

SKIRL is a differential low-noise amplifier hard macro for the 2.40 to 2.48 GHz band of an IEEE 802.15.4 receiver, built on IHP SG13G2 from sg13_lv devices at 1.2 V. Its input is a common-gate pair whose gates are cross-coupled to the opposite sources through capacitors, so the gate-source swing of each device is 1.7 to 1.9 times its source swing (1.74 in the whole macro from the gain bench, extracted macro, and 1.87 with the drains held in the model's core bench, extracted core, typ, whole run below). A series coil La at each source node resonates the node's capacitance and sets the 100 ohm differential match. The drains drive a parallel LC tank to vdd, and a source-follower pair drives the mixer's gate capacitance. Each follower's current sink is mirrored from the bias and also driven from the opposite drain through about 25 fF, so the buffer keeps the gain of a plain follower of twice its current. A replica mirror sets the pair current from an external 20 uA reference, and a 4-bit binary code scales it, so the gain of each part can be trimmed to 14 dB at production test. A power-down pin turns every current path off, and a low-gain pin switches a shunt across the drains that takes 11 to 14 dB off the gain with the match kept, for strong signals.

The macro is drawn as one layout of three blocks: the core (the pair, R1, the cross-coupling capacitors, the gate feeds and the whole bias), the tank's capacitors and damping resistors, and the buffer. Every figure of the whole macro below is simulated from the macro's extraction (capacitance only), with the coils as lumped coils of Q 10 and the resistance of each coil lead, worked out from the layout, added at the top level.

Pins
----

The macro skirl_macro is the drawn layout of the core, the tank's capacitors and damping, and the buffer. Its four coils sit outside it: La from each RF input to the source pin sp or sn, and Lt from vdd to each drain pin dp or dn. The top level skirl (cells/skirl.spice) adds the coils, one resistor for each lead from a coil pin to its node, and the wire estimates outside the macro, and its input pins are inp and inn. Places are given from the macro's lower left corner, which lies at (-52.0, -85.5) um in the layout's own coordinates, and the macro is 104.00 x 182.93 um (19025 um2).

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 30 14 28

   * - Pin
     - Direction
     - Domain
     - Allowed range
     - Layer
     - Place (um from the lower left corner)
   * - sp, sn
     - inout
     - RF
     - source node of each side, at about 0.18 V DC (typ), through La to a 50 ohm source, which must be AC-coupled (100 pF a side in every figure)
     - TopMetal2
     - sp on the east edge, y 74.0 to 81.8; sn on the west edge, y 83.9 to 95.5
   * - dp, dn
     - inout
     - RF
     - drain of each side, within 20 mV of vdd DC, through Lt (7 nH, Q 10) to vdd
     - TopMetal1
     - dp on the west edge, dn on the east edge, y 110.46 to 116.46
   * - outp, outn
     - output
     - RF
     - each drives one 150 fF mixer gate, 0.65 V DC at typ
     - Metal4
     - north edge, x 48.5 to 50.5 (outp) and 53.5 to 55.5 (outn)
   * - iref
     - input
     - bias
     - 20 uA sunk into the pin from a source held between vss and vdd
     - Metal4
     - south edge, x 21.48 to 21.88
   * - trim3 to trim0
     - input
     - CMOS level
     - vss or vdd, static, trim3 the most significant bit
     - Metal2
     - south edge, x 92.77 (trim3), 90.96 (trim2), 89.15 (trim1) and 87.34 (trim0), each 0.2 wide
   * - pwrdn
     - input
     - CMOS level
     - vdd turns the macro off, vss runs it; it overrides lowgain
     - Metal2
     - south edge, x 93.72 to 93.92
   * - lowgain
     - input
     - CMOS level
     - vdd selects the low-gain mode, vss the normal gain
     - Metal2
     - south edge, x 94.68 to 94.88
   * - vdd
     - inout
     - supply
     - 1.08 to 1.32 V
     - TopMetal2
     - a stripe across the macro, y 13.5 to 21.5, and a column, x 78.9 to 86.9, from y 125.5 to the north edge
   * - vss
     - inout
     - supply
     - 0 V, the substrate ties of every block
     - TopMetal2
     - a stripe across the macro, y 0.0 to 8.0, and a column, x 17.1 to 25.1, from y 125.5 to the north edge

The LEF abstract ``build/skirl_macro.lef`` is written from the layout by ``make lef`` and checked by the sign-off's lef check (``signoff run signoff/skirl_macro.toml``). It holds these pins, each with the direction and use of the README's pin table (analog for the RF pins and iref, signal for the control pins, power and ground for the supplies), and covers all other metal, Metal1 to TopMetal2, with obstructions.

Each supply has two ports on TopMetal2, each 8 um wide, which the LEF gives as two ports of one pin with use POWER (vdd) or GROUND (vss): a stripe across the whole macro near the south edge, which reaches the west and east edges, and a column beside the tank and the buffer, which reaches the north edge. The stripes lie over the bias wiring, and the columns lie beside the tank and the buffer, vss to the west and vdd to the east, so no port lies over an RF node. A grid straps both ports of each supply, because inside the macro they are joined only through the blocks' supply wiring. By the densities of the kit's technology LEF a port carries 128 mA (16 mA/um of TopMetal2), and vdd's Metal4 riser to the buffer, 2.5 um wide, carries 5 mA (2 mA/um), against the 3.2 mA drawn at fast_cold (row power_fast). The pair's current enters through the coils Lt at dp and dn and leaves through vss. ``make supply-pins`` works out the resistance from each port to each block's supply by the method of the lead resistances (see Layout) and writes it to runs/supply_pins.md. The resistances with both ports of a supply held at one potential are:

.. list-table::
   :header-rows: 1

   * - Supply
     - skirl_core (ohm)
     - skirl_tank (ohm)
     - skirl_buffer (ohm)
   * - vdd
     - 0.99
     - 1.34
     - 0.56
   * - vss
     - 0.21
     - 4.23
     - 1.46

Even the whole 3.2 mA through each of these paths would drop at most 3.2 mV on vdd and 4.7 mV on vss to the core and the buffer, and 4.3 mV on the tank's vdd and 13.5 mV on its vss, neither of which carries DC current. A port alone feeds the blocks at the far end of the macro through 4.5 to 13.8 ohm (runs/supply_pins.md).

Adding the supply ports changed the extracted capacitance of dp by +0.039 fF and of dn by +0.015 fF (40.37 and 38.07 fF), and left sp, sn, the pair's gates and the outputs unchanged (``signoff extract signoff/skirl_macro.toml`` at d36f95b, before the ports, and after). At slow_hot the gain at 2.48 GHz moved from 13.1704 to 13.1696 dB, the gain at 2.44 GHz from 13.6355 to 13.6348 dB and the noise figure from 5.7656 to 5.7657 dB (``signoff sim signoff/skirl.toml gain noise --corner slow_hot``, extracted macro, before and after).

The DC levels at typ in the whole run at e8402cb, before the low-gain shunt and the footers, were 0.178 V at the source nodes on code 6 (the model's core bench, extracted core) and 0.652 V at the outputs (the tone bench, extracted macro). The power-down levels of the whole run below are in Power-down.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current into iref
     -
     - 20
     -
     - uA
   * - Source impedance, differential, AC-coupled through 100 pF at each input
     -
     - 100
     -
     - ohm
   * - Load at each output (one kit MOS gate)
     -
     - 150
     -
     - fF

Electrical characteristics
--------------------------

Every figure below is taken at the code that the trim procedure chooses for that process corner at 27 C and 1.20 V, with the code then held at the corner's own supply and temperature. The corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C, resistors, capacitors and bipolars wcs), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs). The noise figure is specified at slow_hot and the power at typ only. A range is the spread over 20 fixed-seed mismatch draws.

The figures come from the whole runs of ``signoff/skirl.toml`` and of the six configurations of the drawn blocks and coils at commit 48185c4, made on 2026-12-25 by ``.ci/run`` on a fresh clone with an empty HOME, whose verdicts were SIGNOFF PASS for the core, tank block, buffer, macro and La, SIGNOFF OPEN for the tank coil (its LVS and one fault, listed with 'tool:' reasons) and SIGNOFF OPEN for ``signoff/skirl.toml``, where 57 of 58 spec items passed and the other, lowgain_output_step, is listed in the pending list (the README names the kit and tool versions). Every figure of the whole macro is a transistor simulation of the macro's extraction (capacitance only) with the coils, the lead resistors and the outside wire estimates of the top level, which the sign-off calls "schematic" because the coils have no layout. The buffer row comes from a block bench of the core, tank and buffer, each from its own extraction. "model" is the Python model on block benches of the blocks' extractions.

The first table gives each row of the specification with its limit, the project's own goal on the same figure, the typical figure and the worst over the corners (``python3 -m skirl.results --characteristics``).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - goal
     - typ
     - worst over corners
     - unit
   * - gain
     - ≥ 12
     - ≥ 0 and ≤ 4
     - 14.43
     - 13.63
     - dB
   * - s11
     - ≤ -8
     - ≤ -12 and ≤ -10
     - -20.09
     - -13.85
     - dB
   * - nf
     - ≤ 6.5
     - ≤ 5.8 and ≤ 12
     -
     - 5.766
     - dB
   * - iip3
     - ≥ -16
     - ≥ -6 and ≥ -3.5
     - -4.361
     - -4.643
     - dBm
   * - iip3_typ
     - ≥ -12 (stretch)
     - ≥ -6 and ≥ -3.5
     - -4.361
     - -4.361
     - dBm
   * - mu
     - ≥ 1
     - ≥ 1.5 and ≥ 1.5
     - 1.597
     - 1.56
     -
   * - trimmed_gain
     - ≥ 13 and ≤ 15
     - ≥ 13.4 and ≤ 14.6 and ≥ 0 and ≤ 4
     - 14.19 to 14.45
     - 13.56 to 14.47
     - dB
   * - untrimmed_gain
     - none (stretch)
     -
     - 14.46 to 14.84
     - 13.67
     - dB
   * - power
     - ≤ 6
     - ≤ 3.3 and ≤ 4.5
     - 3.286
     - 3.286
     - mW
   * - function_typ
     - ≥ 12
     -
     - 14.41
     - 14.41
     - dB
   * - function
     - ≥ 12
     -
     - 14.41
     - 13.56
     - dB
   * - model_gain
     - ≤ 0.5
     -
     - 0.03168
     - 0.15
     - dB
   * - p1db
     - ≥ -26 (stretch)
     -
     - -13.22
     - -13.62
     - dBm

The second table gives every row at each corner. Rows whose name is not a row of the specification are the project's own checks, and stretch rows gate nothing (``python3 -m skirl.results --rst``). A range is the spread over 20 fixed-seed mismatch draws.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - source
   * - gain
     - ≥ 12
     - dB
     - 14.43
     - 13.63
     - 14.13
     - 14.44
     - schematic, skirl_macro extracted
   * - s11
     - ≤ -8
     - dB
     - -20.09
     - -28.48
     - -17.33
     - -13.85
     - schematic, skirl_macro extracted
   * - nf
     - ≤ 6.5
     - dB
     -
     - 5.766
     -
     -
     - schematic, skirl_macro extracted
   * - iip3
     - ≥ -16
     - dBm
     - -4.361
     - -4.643
     - -3.484
     - -3.454
     - schematic, skirl_macro extracted
   * - iip3_typ
     - ≥ -12 (stretch)
     - dBm
     - -4.361
     -
     -
     -
     - schematic, skirl_macro extracted
   * - mu
     - ≥ 1
     -
     - 1.597
     - 1.56
     - 1.684
     - 1.644
     - schematic, skirl_macro extracted
   * - trimmed_gain
     - ≥ 13 and ≤ 15
     - dB
     - 14.19 to 14.45
     - 13.56 to 13.73
     - 14.02 to 14.25
     - 14.32 to 14.47
     - schematic, skirl_macro extracted
   * - untrimmed_gain
     - none (stretch)
     - dB
     - 14.46 to 14.84
     - 13.67 to 14.04
     - 14.15 to 14.58
     - 14.01 to 14.44
     - schematic, skirl_macro extracted
   * - power
     - ≤ 6
     - mW
     - 3.286
     -
     -
     -
     - schematic, skirl_macro extracted
   * - function_typ
     - ≥ 12
     - dB
     - 14.41
     -
     -
     -
     - schematic, skirl_macro extracted
   * - function
     - ≥ 12
     - dB
     - 14.41
     - 13.56
     - 14.08
     - 14.45
     - schematic, skirl_macro extracted
   * - model_gain
     - ≤ 0.5
     - dB
     - 0.03168
     - 0.1369
     - 0.09104
     - 0.15
     - model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted
   * - p1db
     - ≥ -26 (stretch)
     - dBm
     - -13.22
     - -13.62
     - -12
     - -12.12
     - model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted
   * - vb_margin
     - ≥ 0.2
     - V
     - 0.4236
     - 0.205
     - 0.2979
     - 0.6449
     - schematic, skirl_macro extracted
   * - mu_cm
     - ≥ 1.5
     -
     - 1.627
     - 1.585
     - 1.72
     - 1.681
     - schematic, skirl_macro extracted
   * - buffer_gain
     - ≥ -2.6
     - dB
     - -1.739
     - -1.858
     - -1.326
     - -1.559
     - schematic, skirl_core and skirl_tank and skirl_buffer extracted
   * - poly_noise
     - ≥ 1
     -
     - 1
     - 1
     -
     -
     - schematic, skirl_macro extracted
   * - code_gain
     - none (stretch)
     -
     - 7
     - 7
     - 7
     - 10
     - schematic, skirl_macro extracted
   * - code_sparam
     - none (stretch)
     -
     - 7
     - 7
     - 7
     - 10
     - schematic, skirl_macro extracted
   * - code_noise
     - none (stretch)
     -
     - 7
     - 7
     - 7
     - 10
     - schematic, skirl_macro extracted
   * - code_twotone
     - none (stretch)
     -
     - 7
     - 7
     - 7
     - 10
     - schematic, skirl_macro extracted
   * - code_tone
     - none (stretch)
     -
     - 7
     - 7
     - 7
     - 10
     - schematic, skirl_macro extracted
   * - cm_decay
     - ≤ 1
     - mV
     - 0.2402
     - 0.2273
     - 0.1948
     - 0.1999
     - schematic, skirl_macro extracted
   * - trim_step
     - ≥ 0.05
     - dB
     - 0.1141
     - 0.1117
     - 0.1129
     - 0.102
     - model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted
   * - model_iip3
     - ≤ 2
     - dB
     - 0.05119
     - 0.1149
     - 0.05116
     - 0.191
     - model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted
   * - fitted_iip3
     - ≤ 1.5
     - dB
     - 0.05119
     - 0.1149
     - 0.05117
     - 0.191
     - model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted
   * - power_aim
     - ≤ 3.3
     - mW
     - 3.286
     -
     -
     -
     - schematic, skirl_macro extracted
   * - power_fast
     - ≤ 4.5
     - mW
     -
     -
     -
     - 4.191
     - schematic, skirl_macro extracted
   * - nf_margin
     - ≤ 5.8
     - dB
     -
     - 5.766
     -
     -
     - schematic, skirl_macro extracted
   * - trimmed_margin
     - ≥ 13.4 and ≤ 14.6
     - dB
     - 14.19 to 14.45
     - 13.56 to 13.73
     - 14.02 to 14.25
     - 14.32 to 14.47
     - schematic, skirl_macro extracted
   * - s11_margin
     - ≤ -12
     - dB
     - -20.09
     - -28.48
     - -17.33
     - -13.85
     - schematic, skirl_macro extracted
   * - band_low
     - ≥ 13
     - dB
     - 14.48
     - 14
     - 14.41
     - 14.29
     - schematic, skirl_macro extracted
   * - band_high
     - ≥ 13
     - dB
     - 14.26
     - 13.17
     - 13.77
     - 14.51
     - schematic, skirl_macro extracted
   * - iip3_margin
     - ≥ -6
     - dBm
     - -4.361
     - -4.643
     - -3.484
     - -3.454
     - schematic, skirl_macro extracted
   * - mu_margin
     - ≥ 1.5
     -
     - 1.597
     - 1.56
     - 1.684
     - 1.644
     - schematic, skirl_macro extracted
   * - pd_current
     - ≤ 1
     - uA
     - 0.01234
     - 0.01942
     - 0.004441
     - 0.01783
     - schematic, skirl_macro extracted
   * - wake_time
     - ≤ 500
     - ns
     - 127.8
     - 149.8
     - 139.8
     - 91.84
     - schematic, skirl_macro extracted
   * - wake_aim
     - ≤ 200 (stretch)
     - ns
     - 127.8
     - 149.8
     - 139.8
     - 91.84
     - schematic, skirl_macro extracted
   * - pd_iref
     - ≥ 0
     - V
     - 0.007038
     - 0.009837
     - 0.008347
     - 0.005627
     - schematic, skirl_macro extracted
   * - view_gain
     - ≤ 0.5
     - dB
     - 0.0411
     - 0.1673
     - 0.1128
     - 0.1979
     - schematic, skirl_macro extracted
   * - view_band_low
     - ≤ 1
     - dB
     - 0.1014
     - 0.1112
     - 0.0643
     - 0.2279
     - schematic, skirl_macro extracted
   * - view_band_high
     - ≤ 1
     - dB
     - 0.0159
     - 0.21
     - 0.1512
     - 0.1609
     - schematic, skirl_macro extracted
   * - view_s11
     - ≤ 3
     - dB
     - 0.2301
     - 0.098
     - 0.0404
     - 0.0295
     - schematic, skirl_macro extracted
   * - view_nf
     - ≤ 0.5
     - dB
     - 0.1704
     - 0.2311
     - 0.187
     - 0.1176
     - schematic, skirl_macro extracted
   * - view_iip3
     - ≤ 0.5
     - dB
     - 0.08492
     - 0.1514
     - 0.1207
     - 0.01798
     - schematic, skirl_macro extracted
   * - view_supply
     - ≤ 5
     - %
     - 0
     - 0
     - 0
     - 0
     - schematic, skirl_macro extracted
   * - view_pd
     - ≤ 5
     - %
     - 0
     - 0.0003927
     - 0.01275
     - 0
     - schematic, skirl_macro extracted
   * - pin_model
     - ≤ 0
     -
     - 0
     - 0
     - 0
     - 0
     - configured
   * - lowgain_gain
     - ≥ 0 and ≤ 4
     - dB
     - 2.209
     - 3.484
     - 2.78
     - 0.7105
     - schematic, skirl_macro extracted
   * - lowgain_trimmed
     - ≥ 0 and ≤ 4
     - dB
     - 1.919 to 2.261
     - 3.373 to 3.586
     - 2.629 to 2.909
     - 0.5454 to 0.7701
     - schematic, skirl_macro extracted
   * - lowgain_s11
     - ≤ -10
     - dB
     - -17.51
     - -23.78
     - -16.45
     - -12.15
     - schematic, skirl_macro extracted
   * - lowgain_mu
     - ≥ 1.5
     -
     - 1.602
     - 1.562
     - 1.689
     - 1.659
     - schematic, skirl_macro extracted
   * - lowgain_mu_cm
     - ≥ 1.5
     -
     - 1.627
     - 1.585
     - 1.72
     - 1.681
     - schematic, skirl_macro extracted
   * - lowgain_nf
     - ≤ 12
     - dB
     -
     - 10.81
     -
     -
     - schematic, skirl_macro extracted
   * - lowgain_p1db
     - ≥ -10.5
     - dBm
     - -8.472
     - -9.375
     - -9.675
     - -6.78
     - schematic, skirl_macro extracted
   * - lowgain_settle
     - ≤ 0.05
     - dB
     - 0.003499
     - 0.009084
     - 0.008055
     - 0.002226
     - schematic, skirl_macro extracted
   * - normal_settle
     - ≤ 0.05
     - dB
     - 0.0026
     - 0.01084
     - 0.002722
     - 0.003924
     - schematic, skirl_macro extracted
   * - lowgain_p1db_aim
     - ≥ -6 (stretch)
     - dBm
     - -8.472
     - -9.375
     - -9.675
     - -6.78
     - schematic, skirl_macro extracted
   * - lowgain_iip3
     - ≥ -3.5
     - dBm
     - 2.857
     - 3.193
     - 2.059
     - 3.132
     - schematic, skirl_macro extracted
   * - lowgain_output
     - ≤ 0.25
     - V
     - 0.2208
     - 0.234
     - 0.238
     - 0.1992
     - schematic, skirl_macro extracted
   * - lowgain_output_step
     - ≤ 0.25
     - V
     - 0.2844
     - 0.2974
     - 0.3154
     - 0.2597
     - schematic, skirl_macro extracted
   * - lowgain_stress
     - ≤ 1.45
     - V
     - 0.9848
     - 0.8103
     - 0.9213
     - 1.171
     - schematic, skirl_macro extracted
   * - normal_stress
     - ≤ 1.45 (stretch)
     - V
     - 1.37
     - 1.198
     - 1.219
     - 1.478
     - schematic, skirl_macro extracted
   * - mode_to_low
     - ≤ 100
     - ns
     - 11.84
     - 11.84
     - 11.84
     - 11.84
     - schematic, skirl_macro extracted
   * - mode_to_normal
     - ≤ 100
     - ns
     - 11.84
     - 11.84
     - 11.84
     - 11.84
     - schematic, skirl_macro extracted
   * - lowgain_power
     - ≤ 1
     -
     - 1
     -
     -
     -
     - schematic, skirl_macro extracted
   * - view_lowgain_gain
     - ≤ 0.5
     - dB
     - 0.138
     - 0.09647
     - 0.1102
     - 0.1594
     - schematic, skirl_macro extracted
   * - view_lowgain_s11
     - ≤ 3
     - dB
     - 0.0138
     - 0.0701
     - 0.0078
     - 0.0025
     - schematic, skirl_macro extracted
   * - view_lowgain_nf
     - ≤ 0.5
     - dB
     - 0.351
     - 0.3911
     - 0.4052
     - 0.3048
     - schematic, skirl_macro extracted

Power-down
----------

With pwrdn at vdd, switches in the core clamp iref to vss, pull vb, the DAC cascode gate and the buffer sinks' bias vbuf to vss, and pull the pmos mirror's gates to vdd. Every bias node then sits at a rail, the pair and the buffer sinks are off, and the reference, if it stays on, flows into the clamp. NMOS footers then open under each side's R1 (300 um at l = 0.13 um, about 2.7 ohm at slow_hot) and under the buffer sinks' joined sources (38 um), so the source nodes rise and the pair's and the sinks' gate-source voltages go negative, which stacks the leaking devices. The footers sit at nodes that are AC grounds for the differential signal or in series with R1, they are not copied into the replica (the pair current falls by about 0.8 %, which the trim takes up), and a switch of a 76th of the buffer footer's width sits under the buffer reference diode so that the mirror ratio holds. The RF rows with pwrdn at vss are those of the electrical characteristics above, footers included. The figures below come from benches/powerdown.sp in the whole run above (extracted macro), with the reference model (20 uA, 1 Mohm and 1 pF) fed from a supply of its own, so that the vdd current is the macro's own. The wake-up is timed from pwrdn falling (a 1 ns edge through 10 kohm) until a -40 dBm tone at 2.44 GHz lies within 0.5 dB of its gain 500 ns later and the output common mode within 10 mV of its level then, in every later window of 24 periods. The wake-up run starts from power-down entered with the supply ramp, which leaves every bias node at the rail that its switch sets. The wake-up times hold with the 100 pF DC blocks of every bench. A larger block holds the source nodes near their power-down level for longer after pwrdn falls, so the pair runs hot and the wake-up lengthens with the block's time constant, and with 1.5 nF blocks the wake-up at slow_hot, read against the gain and level 1.5 us after pwrdn falls, misses the project's 500 ns row (a copy of the powerdown deck, extracted macro, Design review, row I6).

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - vdd current, 2 us after pwrdn rises
     - uA
     - 0.012
     - 0.020
     - 0.004
     - 0.018
   * - iref pin with the reference on
     - mV
     - 7.0
     - 9.8
     - 8.3
     - 5.6
   * - output level in power-down
     - V
     - 1.026
     - 0.924
     - 0.775
     - 1.095
   * - wake-up time
     - ns
     - 126
     - 150
     - 140
     - 92

The project's rows hold the current at 1 uA, the wake-up at 500 ns (200 ns is the aim) and the iref pin inside the rails. At the leakage crossings of ff and 85 C, which lie outside the four corners of the sign-off, the current was 1.91 uA at 1.32 V before the footers, because the pair and the buffer sinks leaked with their gates at vss and 1.3 V across them. With the footers it is 0.28 uA at 1.32 V and 0.24 uA at 1.08 V 2 us after pwrdn rises, and 0.66 and 0.60 uA once the source nodes have settled (runs/powerdown_leakage.md, attempts 4 and 5; ``signoff sim runs/crossings.toml powerdown``, extracted macro, and the settled figure from an operating point on the schematic). runs/crossings.md was not renewed after the footers and still shows the 1.91 uA of the design before them. The powerdown deck steps its wake-up transient at 6.25 ps, where its settled gain lies within 0.03 dB of the tone deck's at every corner (runs/powerdown_step.md).

Low-gain mode
-------------

With lowgain at vdd a differential shunt across the drains lowers the load from about 400 ohm to about 100 ohm a side, so the gain falls by 11 to 14 dB and the drains and the outputs swing about four times less. The shunt lies in the tank block: an rsil resistor of 1 x 10 um from each drain and a PMOS switch of 2 x 12 um between them, the switch in two halves turned opposite ways so that each drain sees the same off capacitance. The drains sit within 20 mV of vdd, so the switch is a PMOS whose gate goes to vss to turn it on. Both drains sit at the same DC level, so no current flows in the shunt, the mode costs no supply current and its change moves no bias node. A NAND in the tank block of lowgain and the inverse of pwrdn drives the switch's gate, so pwrdn overrides lowgain. The trim code is chosen in the normal mode at production test and held in both modes.

rsil rises by 3100 ppm/K, so the shunt raises the load at hot, where the mode's noise figure is held, and lowers it in the cold, where the pair's gm/Id and the output swing on a strong input are largest. The mode's gain therefore runs from 0.71 dB at fast_cold to 3.48 dB at slow_hot. In the normal mode the off switch hangs about 20 fF behind each shunt resistor on each drain, and the tank capacitors were cut from 17.6 to 17.0 um for it, so the trim codes are those of the design before the mode. The switch's p+ terminals follow the drains through the resistors while its n-well sits at vdd, so in the normal mode its junctions clamp the drains once they rise about 0.5 V over vdd, near -9 dBm at typ. That lowers the normal mode's peak drain-to-source voltage at 0 dBm from 1.58 to 1.33 V at typ and from 1.82 to 1.53 V at fast_cold, and its input 1 dB point by 0.2 dB at typ and 0.35 dB at fast_cold (compression bench on the schematic, with the switch and without it at the commit before the mode), so the well stays at vdd. The normal mode's rows at -30 dBm and below do not see the clamp.

The shunt acts after the pair, so the pair's own compression is not moved, and the mode's input 1 dB point is set by the pair and its source node near -9 dBm at typ rather than by the buffer. A strong tone moves the bias with a time constant near 30 ns, which lowers the gain further over about 75 ns, so the compression deck holds each of its four levels about the mode's 1 dB point for 100 ns and 0 dBm for 150 ns and reads each settled (rows lowgain_settle and normal_settle hold the gain's change over the last 25 cycles at 0.05 dB).

The figures below come from the whole run above (extracted macro), each bench run with lowgain at vdd through 10 kohm in the fixture after the normal mode's trim step. The output swing is half the excursion of each output about its mean over the window, harmonics included, and the stress is the pair's largest drain-to-source or drain-to-gate voltage, both at 0 dBm.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - source
   * - lowgain_gain
     - ≥ 0 and ≤ 4
     - dB
     - 2.209
     - 3.484
     - 2.78
     - 0.7105
     - schematic, skirl_macro extracted
   * - lowgain_trimmed
     - ≥ 0 and ≤ 4
     - dB
     - 1.919 to 2.261
     - 3.373 to 3.586
     - 2.629 to 2.909
     - 0.5454 to 0.7701
     - schematic, skirl_macro extracted
   * - lowgain_s11
     - ≤ -10
     - dB
     - -17.51
     - -23.78
     - -16.45
     - -12.15
     - schematic, skirl_macro extracted
   * - lowgain_mu
     - ≥ 1.5
     -
     - 1.602
     - 1.562
     - 1.689
     - 1.659
     - schematic, skirl_macro extracted
   * - lowgain_mu_cm
     - ≥ 1.5
     -
     - 1.627
     - 1.585
     - 1.72
     - 1.681
     - schematic, skirl_macro extracted
   * - lowgain_nf
     - ≤ 12
     - dB
     -
     - 10.81
     -
     -
     - schematic, skirl_macro extracted
   * - lowgain_p1db
     - ≥ -10.5
     - dBm
     - -8.472
     - -9.375
     - -9.675
     - -6.78
     - schematic, skirl_macro extracted
   * - lowgain_settle
     - ≤ 0.05
     - dB
     - 0.003499
     - 0.009084
     - 0.008055
     - 0.002226
     - schematic, skirl_macro extracted
   * - normal_settle
     - ≤ 0.05
     - dB
     - 0.0026
     - 0.01084
     - 0.002722
     - 0.003924
     - schematic, skirl_macro extracted
   * - lowgain_p1db_aim
     - ≥ -6 (stretch)
     - dBm
     - -8.472
     - -9.375
     - -9.675
     - -6.78
     - schematic, skirl_macro extracted
   * - lowgain_iip3
     - ≥ -3.5
     - dBm
     - 2.857
     - 3.193
     - 2.059
     - 3.132
     - schematic, skirl_macro extracted
   * - lowgain_output
     - ≤ 0.25
     - V
     - 0.2208
     - 0.234
     - 0.238
     - 0.1992
     - schematic, skirl_macro extracted
   * - lowgain_output_step
     - ≤ 0.25
     - V
     - 0.2844
     - 0.2974
     - 0.3154
     - 0.2597
     - schematic, skirl_macro extracted
   * - lowgain_stress
     - ≤ 1.45
     - V
     - 0.9848
     - 0.8103
     - 0.9213
     - 1.171
     - schematic, skirl_macro extracted
   * - normal_stress
     - ≤ 1.45 (stretch)
     - V
     - 1.37
     - 1.198
     - 1.219
     - 1.478
     - schematic, skirl_macro extracted
   * - mode_to_low
     - ≤ 100
     - ns
     - 11.84
     - 11.84
     - 11.84
     - 11.84
     - schematic, skirl_macro extracted
   * - mode_to_normal
     - ≤ 100
     - ns
     - 11.84
     - 11.84
     - 11.84
     - 11.84
     - schematic, skirl_macro extracted
   * - lowgain_power
     - ≤ 1
     -
     - 1
     -
     -
     -
     - schematic, skirl_macro extracted
   * - view_lowgain_gain
     - ≤ 0.5
     - dB
     - 0.138
     - 0.09647
     - 0.1102
     - 0.1594
     - schematic, skirl_macro extracted
   * - view_lowgain_s11
     - ≤ 3
     - dB
     - 0.0138
     - 0.0701
     - 0.0078
     - 0.0025
     - schematic, skirl_macro extracted
   * - view_lowgain_nf
     - ≤ 0.5
     - dB
     - 0.351
     - 0.3911
     - 0.4052
     - 0.3048
     - schematic, skirl_macro extracted

The settled output swing at 0 dBm (row lowgain_output) is met at every corner. In the first 25-cycle windows after the tone steps from -6 to 0 dBm, before the bias has followed, the output swings 0.260 to 0.315 V (row lowgain_output_step), which misses at every corner and is listed in the pending list (runs/lowgain_output.md). The shunt scales the gain at every corner alike, so the window between the 0 dB floor of the gain at fast_cold and the 0.25 V bound on the output at slow_cold is narrower than the mode's spread of gain over the corners. The lowgain pin changes the mode within one window of the mode deck in either direction (11.8 ns from the edge to a window within 0.5 dB and 10 mV of the settled values, benches/mode.sp, a -40 dBm tone), because the switch moves no bias node. The supply power is the same in both modes to the mode deck's resolution (row lowgain_power).

In the normal mode the peak drain-to-source and drain-to-gate voltages at 0 dBm are 1.20 to 1.48 V over the corners (row normal_stress, a stretch at 1.45 V, missed at fast_cold), against the 1.45 V that the mode holds. The normal mode's input 1 dB point in the compression deck is -14.32 to -12.43 dBm, set by the buffer.

.. figure:: compression.png

   Gain and output swing a side against the input level at typ in both modes, extracted macro (runs/compression.md, ``make compression``).

Supply current against trim code
--------------------------------

The supply current includes the reference current and is taken at each corner's own supply and temperature (``make current``, runs/supply_current.md, extracted macro, recorded before the footers and the low-gain shunt, which draw no current of their own but move the trimmed code up by one at typ and fast_cold). At the typical trimmed code 6 it is 2.68 mA, or 3.22 mW, which agrees with the tone bench's 3.215 mW.

.. list-table::
   :header-rows: 1

   * - code
     - typ (mA)
     - slow_hot (mA)
     - slow_cold (mA)
     - fast_cold (mA)
   * - 0
     - 2.177
     - 2.013
     - 1.951
     - 2.347
   * - 1
     - 2.263
     - 2.095
     - 2.025
     - 2.436
   * - 2
     - 2.348
     - 2.174
     - 2.098
     - 2.524
   * - 3
     - 2.432
     - 2.254
     - 2.171
     - 2.611
   * - 4
     - 2.515
     - 2.333
     - 2.242
     - 2.697
   * - 5
     - 2.598
     - 2.412
     - 2.314
     - 2.784
   * - 6
     - 2.680
     - 2.489
     - 2.384
     - 2.869
   * - 7
     - 2.762
     - 2.566
     - 2.455
     - 2.954
   * - 8
     - 2.843
     - 2.643
     - 2.525
     - 3.038
   * - 9
     - 2.924
     - 2.719
     - 2.595
     - 3.123
   * - 10
     - 3.004
     - 2.792
     - 2.663
     - 3.206
   * - 11
     - 3.084
     - 2.866
     - 2.731
     - 3.289
   * - 12
     - 3.163
     - 2.938
     - 2.799
     - 3.371
   * - 13
     - 3.242
     - 3.009
     - 2.867
     - 3.454
   * - 14
     - 3.320
     - 3.078
     - 2.933
     - 3.535
   * - 15
     - 3.398
     - 3.146
     - 2.999
     - 3.617

Typical curves
--------------

Each curve is drawn by ``make plots`` (doc/plots.py) from a record under runs/, named in its caption. The compression curve of the Low-gain mode section was recorded on the circuits of the whole run above. The curves below come from records of earlier commits, before the low-gain shunt, its retuned Ct and the power-down footers, and were not renewed, so they show the design before those changes (the trimmed codes then were 6 at typ and 9 at fast_cold, one below those of the whole run).

.. figure:: gain_s11.png

   Gain and differential S11 against frequency at typ, trimmed code, extracted macro (``make curves``).

.. figure:: noise_figure.png

   Noise figure against frequency at typ and slow_hot, trimmed code, extracted macro (``make curves``).

.. figure:: gain_code.png

   Gain against trim code at typ, slow_hot and fast_cold, without mismatch, extracted macro (``make sweep``). The circled code is the one that the trim chooses.

.. figure:: trimmed_gain.png

   Gain at code 8 and after trim, 20 mismatch draws at each corner, extracted macro (``make trimmed``).

.. figure:: twotone.png

   Two tones of -30 dBm at 2.44 and 2.45 GHz at typ, the output spectrum and the extrapolated intercept, extracted macro (``make twotone-extracted``).

.. figure:: model_conditions.png

   Gain and noise figure against supply and temperature at typ with the code held, from the model, with the transistor gain of the same runs marked (``make model-sweep``).

Trim procedure
--------------

The gain is trimmed once, at production test, and the code is stored in the receiver's trim register. The tester proceeds as follows:

1. Hold the part at 27 C and apply 1.20 V, the 20 uA reference and code 8 (trim3 high, trim2 to trim0 low).
2. Drive inp and inn from a 100 ohm differential source at 2.44 GHz with each output loaded by its mixer gate, and measure the differential voltage gain from the input pins to the output pins (G8, in dB).
3. For each code c from 0 to 15, predict the gain as G8 + D(c), with D(c) from the table below.
4. Choose the code whose predicted gain is nearest 14.35 dB, the lowest code on a tie.
5. Store that code. The part runs at it at every supply and temperature.

The aim lies 0.35 dB above 14 dB, in the middle of the drift of the gain with the code held from the tester's conditions, which is -0.68 dB at slow_hot, -0.19 dB at slow_cold and +0.04 dB at fast_cold at code 8 (extracted macro, no mismatch, runs/code_sweep.md). The offsets D(c) are the model's gain against code at typical, 27 C and 1.20 V, relative to code 8, and are generated into ``benches/trim.inc`` by ``make table``. The same file is read by every bench and by ``skirl/trim.py``.

.. list-table::
   :header-rows: 1

   * - code c
     - D(c) (dB)
   * - 0
     - -1.702
   * - 1
     - -1.428
   * - 2
     - -1.179
   * - 3
     - -0.948
   * - 4
     - -0.730
   * - 5
     - -0.529
   * - 6
     - -0.342
   * - 7
     - -0.169
   * - 8
     - 0.000
   * - 9
     - 0.156
   * - 10
     - 0.301
   * - 11
     - 0.441
   * - 12
     - 0.571
   * - 13
     - 0.695
   * - 14
     - 0.814
   * - 15
     - 0.926

Model
-----

``skirl/model.py`` is a model of the macro for gain, noise figure, S11, IIP3 and input compression against trim code, supply and temperature. The model bench of the sign-off runs its block benches at each corner and joins them with the design equations:

- The core is measured as a two-port between its source and drain nodes, with both held, at every code. Its admittances hold R1, the pair with the gate boost of the cross-coupling, and the core's own capacitances. The same bench gives the pair current, the gate swing over the source swing, and the short-circuit noise currents of both nodes.
- The tank and La are driven alone, and the buffer with its 150 fF loads is driven at its inputs, which gives its gain, its input admittance and its output noise.
- The port-to-source step-up is 1 / (1 + Z_La Y_in), where Y_in is the core's source admittance with the drain load fed back through Y12. The drain step-up is -Y21 / (Y22 + Y_tank + Y_buffer), and the gain is their product times the buffer's gain.
- The noise figure counts each source as one line (source, La, pair, R1, tank, buffer) through the nodal equations of the source and drain nodes, with the source resistor at 290 K.
- The input compression comes from a large-signal bench of the core on its tank and buffer, driven at the source nodes at 2.44 GHz from 5 to 400 mV. The pair's compressed current is fed back at the source node, so the node's own voltage rises as the pair compresses.
- The intercept comes from two tones at 2.44 and 2.45 GHz on the source nodes of the same blocks, each at the swing that -30 dBm at the port gives through the model's source step-up. The tones are driven differentially through ideal sources whose midpoint either holds the source common mode or carries the source network of both sides (La, its lead, 100 pF and 50 ohm). Four terms are formed at each product (2.43 and 2.46 GHz) from the lines of a 100 ns window 150 ns after the tones start: the pair's (the drain's product through the buffer's gain, common mode held), the buffer's (the rest of the output's product, common mode held), the source common mode's (what placing the network adds, which carries the 10 MHz difference tone and the second harmonic on the sources, the gates and vb), and the source node's feedback (the product current that the driven node sinks, put back into the node through the nodal equations). The output product is their sum, and the intercept is read from the stronger product, as the two-tone bench reads it.

The same bench simulates the whole macro at the trimmed code and runs the two-tone bench's deck on it. The row model_gain holds the gain difference to 0.5 dB and the row model_iip3 the intercept difference to 2 dB at every corner. The figures of the model at each corner, from the same whole run, are listed below (``python3 -m skirl.results --model``).

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - gain, transistors
     - dB
     - 14.43
     - 13.63
     - 14.13
     - 14.44
   * - gain, model
     - dB
     - 14.40
     - 13.77
     - 14.23
     - 14.29
   * - difference
     - dB
     - 0.032
     - 0.137
     - 0.091
     - 0.150
   * - trim code
     -
     - 7
     - 7
     - 7
     - 10
   * - source step-up
     - dB
     - -0.03
     - 0.32
     - -0.18
     - -0.79
   * - gate boost
     -
     - 1.87
     - 1.88
     - 1.88
     - 1.84
   * - pair current
     - mA
     - 0.849
     - 0.797
     - 0.719
     - 1.010
   * - pair gm
     - mS
     - 9.96
     - 8.60
     - 10.13
     - 12.67
   * - node resistance
     - ohm
     - 49.9
     - 56.9
     - 45.6
     - 38.9
   * - drain step-up
     - dB
     - 16.17
     - 15.31
     - 15.73
     - 16.64
   * - tank impedance
     - ohm
     - 323
     - 408
     - 353
     - 255
   * - buffer
     - dB
     - -1.74
     - -1.86
     - -1.33
     - -1.56
   * - S11
     - dB
     - -21.1
     - -30.7
     - -17.8
     - -14.1
   * - NF
     - dB
     - 5.06
     - 5.52
     - 4.48
     - 4.57
   * - P1dB
     - dBm
     - -13.2
     - -13.6
     - -12.0
     - -12.1
   * - IIP3
     - dBm
     - -4.31
     - -4.76
     - -3.54
     - -3.26
   * - IIP3, two-tone of the transistors
     - dBm
     - -4.36
     - -4.64
     - -3.48
     - -3.45
   * - IIP3 difference
     - dB
     - 0.05
     - 0.11
     - 0.05
     - 0.19
   * - third-order term, pair
     - dB
     - -15.7
     - -19.3
     - -15.3
     - -15.5
   * - third-order term, buffer
     - dB
     - -1.9
     - -2.0
     - -2.6
     - -1.9
   * - third-order term, source common mode
     - dB
     - -10.8
     - -12.5
     - -7.1
     - -8.8
   * - third-order term, source node feedback
     - dB
     - -20.8
     - -21.0
     - -15.6
     - -18.5
   * - 10 MHz line, source common mode
     - uV
     - 402
     - 448
     - 528
     - 318
   * - 10 MHz line, vb
     - uV
     - 104
     - 133
     - 108
     - 66
   * - supply current
     - mA
     - 2.739
     - 2.546
     - 2.423
     - 3.175
   * - power-down current
     - uA
     - 0.016
     - 0.025
     - 0.000
     - 0.018
   * - least code step
     - dB
     - 0.114
     - 0.112
     - 0.113
     - 0.102
   * - noise share, source
     - %
     - 31.2
     - 28.1
     - 35.7
     - 34.9
   * - noise share, pair
     - %
     - 22.2
     - 24.0
     - 19.5
     - 18.6
   * - noise share, tank
     - %
     - 23.4
     - 23.8
     - 21.6
     - 21.5
   * - noise share, buffer
     - %
     - 11.8
     - 14.5
     - 12.2
     - 11.4
   * - noise share, R1
     - %
     - 9.7
     - 7.8
     - 9.5
     - 12.2
   * - noise share, La
     - %
     - 1.6
     - 1.8
     - 1.5
     - 1.4

The model's compression and intercept against supply and temperature at typ with the code held (code 6), beside the two-tone bench's deck run on the whole macro in the same model bench (``make model-sweep``, runs/model_sweep.md, model on the blocks' extractions, two-tone on the extracted macro):

.. list-table::
   :header-rows: 1

   * - supply (V)
     - P1dB, model (dBm)
     - IIP3, model (dBm)
     - IIP3, two-tone (dBm)
     - largest third-order term
   * - 1.08
     - -13.2
     - -4.5
     - -4.6
     - buffer
   * - 1.14
     - -13.1
     - -4.3
     - -4.3
     - buffer
   * - 1.2
     - -12.9
     - -4.0
     - -4.1
     - buffer
   * - 1.26
     - -12.7
     - -3.8
     - -3.8
     - buffer
   * - 1.32
     - -12.5
     - -3.5
     - -3.5
     - buffer

.. list-table::
   :header-rows: 1

   * - temperature (C)
     - P1dB, model (dBm)
     - IIP3, model (dBm)
     - IIP3, two-tone (dBm)
     - largest third-order term
   * - -40
     - -11.8
     - -3.3
     - -3.4
     - buffer
   * - 0
     - -12.5
     - -3.7
     - -3.8
     - buffer
   * - 27
     - -12.9
     - -4.0
     - -4.1
     - buffer
   * - 55
     - -13.2
     - -4.3
     - -4.4
     - buffer
   * - 85
     - -13.4
     - -4.6
     - -4.6
     - buffer

The model against trim code at typ, 27 C and 1.20 V, with its large-signal and two-tone block benches run at every code (same record):

.. list-table::
   :header-rows: 1

   * - code
     - gain, model (dB)
     - NF, model (dB)
     - P1dB, model (dBm)
     - IIP3, model (dBm)
   * - 0
     - 12.92
     - 5.73
     - -11.5
     - -2.7
   * - 1
     - 13.19
     - 5.61
     - -11.8
     - -3.0
   * - 2
     - 13.44
     - 5.50
     - -12.0
     - -3.2
   * - 3
     - 13.67
     - 5.39
     - -12.3
     - -3.4
   * - 4
     - 13.89
     - 5.30
     - -12.5
     - -3.6
   * - 5
     - 14.09
     - 5.21
     - -12.7
     - -3.8
   * - 6
     - 14.28
     - 5.13
     - -12.9
     - -4.0
   * - 7
     - 14.45
     - 5.06
     - -13.1
     - -4.2
   * - 8
     - 14.62
     - 4.98
     - -13.2
     - -4.4
   * - 9
     - 14.78
     - 4.92
     - -13.4
     - -4.5
   * - 10
     - 14.92
     - 4.86
     - -13.5
     - -4.7
   * - 11
     - 15.06
     - 4.80
     - -13.7
     - -4.8
   * - 12
     - 15.19
     - 4.74
     - -13.8
     - -4.9
   * - 13
     - 15.32
     - 4.69
     - -14.0
     - -5.1
   * - 14
     - 15.44
     - 4.64
     - -14.1
     - -5.2
   * - 15
     - 15.55
     - 4.59
     - -14.3
     - -5.3

The figures of this paragraph come from the whole run at e8402cb, before the low-gain shunt and the footers, and were not renewed. The model's noise figure read 0.18 to 0.25 dB below the transistors over the four corners (5.52 against 5.77 dB at slow_hot and 5.13 against 5.31 dB at typ, model bench and noise bench of that run, the model on the blocks' extractions and the transistors on the extracted macro, as for every figure of this paragraph). Its intercept lies 0.04 to 0.19 dB from the two-tone of the whole macro at the four corners (-4.02 against -4.06 dBm at typ, -3.24 against -3.18 dBm at slow_cold), and 0.0 to 0.1 dB from it against supply and temperature at typ. The buffer sets the intercept at every corner: its term lies 2.0 to 2.7 dB under the sum of the four at the stronger product (2.43 GHz), the source common mode's 6.5 to 12.1 dB under it, the pair's own 14.6 to 19.4 dB and the source node's feedback 14.9 to 20.4 dB. The source common mode's term is largest at slow_cold, where its 10 MHz line on the source nodes is 527 uV against 406 uV at typ. The terms add at 2.43 GHz and partly cancel at 2.46 GHz, so the intercepts of the two products differ by 0.9 to 1.8 dB in the model and 0.9 to 1.9 dB in the two-tone. Against code the intercept falls from -2.7 dBm at code 0 to -5.3 dBm at code 15, because the buffer, whose current does not move with the code, sees a larger drain swing at the higher codes. The compression point is set by the buffer too: its output falls 1 dB below its small-signal gain near 0.27 V per side and saturates near 0.59 V per side (large-signal bench of the whole run at typ, code 6).

Views
-----

Three views of the macro are made for a receiver's own design work. The Verilog-A view and the pin model read their figures from one parameter file, ``views/skirl_params.vh``, which ``make views`` generates from the model bench at the four corners in both modes and which is committed. It holds eight tables, the normal mode's for each corner (index 0 typ, 1 slow_hot, 2 slow_cold, 3 fast_cold) and the low-gain mode's at the corner's index plus 4, each with the model's gain at 2.44 GHz and the supply current with the reference pin at every code, the vdd current in power-down, the code that the trim step chooses, and the fits of the Verilog-A view. The Touchstone files are simulated from the extracted macro and are not committed.

Verilog-A view
~~~~~~~~~~~~~~

``views/skirl.va`` (module skirl_view, pins in the order of the skirl subcircuit) is compiled by OpenVAF into ``build/skirl_view.osdi`` with ``make view``. It is continuous-time only. A deck loads it in its control section and places it as a device:

.. code-block:: none

   .model skirl_view_model skirl_view corner=0
   nlna inp inn outp outn iref trim3 trim2 trim1 trim0 pwrdn lowgain vdd vss skirl_view_model
   .control
   pre_osdi build/skirl_view.osdi
   .endc

.. list-table::
   :header-rows: 1

   * - part
     - form
     - taken from
   * - input
     - per side, a series coil into a conductance and a capacitance to vss
     - the whole macro's input impedance per side behind the block capacitors, from the model bench's macro deck at the trimmed code, 2.40 to 2.48 GHz
   * - gain
     - a second-order band-pass on the port voltage, scaled at 2.44 GHz to the table's gain at the pins' code
     - the model's band gain at the trimmed code and the gain table
   * - large signal
     - a cubic that gives the intercept, held at its peak, under a tanh limit that places the one-tone 1 dB point
     - the model's two-tone intercept and its P1dB
   * - noise
     - a noise voltage in series with the port voltage
     - the model's noise figure at every code
   * - outputs
     - each output at vdd - 0.55 V (vdd - 0.19 V in power-down) behind 100 ohm, the gain raised by what 100 ohm loses into 150 fF at 2.44 GHz
     - parameters drop, drop_pd, rout and cload, not fitted
   * - trim, pwrdn and lowgain
     - each pin compared with vdd/2 over 20 mV, trim3 the most significant bit; lowgain weights the two modes' tables and fits
     -
   * - supply
     - the table's current at the code from vdd to vss, less the reference pin's own, or the power-down current
     - the model bench's operating points of the whole macro
   * - reference pin
     - 25 kohm to vss, 500 ohm in power-down
     - parameters riref and riref_pd, not fitted

The input impedance, the band shape, the intercept and the compression point are those of the trimmed code at every code. The low-gain tables come from the model bench with the tank block's lowgain pin at vdd and the whole macro's decks in the mode, after the normal mode's trim step. In that mode the model's single-tone P1dB (-1.3 to 5.0 dBm over the corners, ``make views``) lies well above the compression bench's transistors (near -8 dBm), because the model's large-signal bench drives the source nodes from ideal sources and so leaves out the compression at the source node, which sets the mode's 1 dB point. Its fit then stops at the mildest limit of its grid, and the view's one-tone 1 dB point in the mode reads -6.8 to -5.6 dBm. No row holds the view's or the model's P1dB in the low-gain mode, and the gap was not mended. The view's only noise is its port noise. The supply currents come from the same operating points of the macro in the same fixture as the comparison below reads, so their agreement shows only that the view applies the table at the right code.

The command bench view places the view and the extracted macro in the gain fixture at each corner, both at the code that the transistors' trim step chooses, and runs the AC and noise decks on both and the two-tone deck on the view. The project's rows hold the differences below. The view's intercept is held to the one written in its parameter file for the corner (row view_iip3, 0.5 dB), and the model bench holds that one to the macro's own two-tone (row fitted_iip3, 1.5 dB), so the macro's two-tone is not run a third time at each corner. Figures from the whole run named in Electrical characteristics, in the normal mode and then in the low-gain mode, where the rows view_lowgain_gain, view_lowgain_s11 and view_lowgain_nf hold the gain, S11 and NF (extracted macro against the view):

.. list-table::
   :header-rows: 1

   * - figure, normal mode, transistors / view (difference)
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - trim code
     - 7
     - 7
     - 7
     - 10
   * - gain at 2.44 GHz (dB)
     - 14.43 / 14.39 (0.041)
     - 13.64 / 13.80 (0.17)
     - 14.13 / 14.25 (0.11)
     - 14.44 / 14.24 (0.2)
   * - gain at 2.40 GHz (dB)
     - 14.48 / 14.38 (0.1)
     - 14.00 / 14.11 (0.11)
     - 14.41 / 14.47 (0.064)
     - 14.29 / 14.06 (0.23)
   * - gain at 2.48 GHz (dB)
     - 14.26 / 14.28 (0.015)
     - 13.17 / 13.38 (0.21)
     - 13.77 / 13.92 (0.15)
     - 14.51 / 14.35 (0.16)
   * - worst S11, 2.40 to 2.48 GHz (dB)
     - -21.07 / -21.30 (0.23)
     - -29.55 / -29.65 (0.095)
     - -17.74 / -17.78 (0.04)
     - -14.29 / -14.32 (0.029)
   * - NF at 2.44 GHz (dB)
     - 5.24 / 5.07 (0.17)
     - 5.77 / 5.53 (0.23)
     - 4.67 / 4.49 (0.19)
     - 4.70 / 4.58 (0.12)
   * - IIP3, stronger product (dBm), parameter file / view (difference)
     - -4.31 / -4.23 (0.085)
     - -4.76 / -4.61 (0.15)
     - -3.54 / -3.41 (0.12)
     - -3.26 / -3.24 (0.018)
   * - IIP3 of the macro's two-tone in the model bench (dBm), and the parameter file's difference from it
     - -4.36 (0.051)
     - -4.64 (0.11)
     - -3.48 (0.051)
     - -3.45 (0.19)
   * - supply current (mA)
     - 2.7389 / 2.7389 (0 %)
     - 2.5460 / 2.5460 (0 %)
     - 2.4232 / 2.4232 (0 %)
     - 3.1747 / 3.1747 (0 %)
   * - power-down current (uA)
     - 0.0159 / 0.0159 (0 %)
     - 0.0255 / 0.0255 (0 %)
     - 0.0003 / 0.0003 (0 %)
     - 0.0176 / 0.0176 (0 %)

.. list-table::
   :header-rows: 1

   * - figure, low-gain mode, transistors / view (difference)
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - trim code
     - 7
     - 7
     - 7
     - 10
   * - gain at 2.44 GHz (dB)
     - 2.21 / 2.07 (0.14)
     - 3.48 / 3.39 (0.097)
     - 2.78 / 2.67 (0.11)
     - 0.71 / 0.55 (0.16)
   * - gain at 2.40 GHz (dB)
     - 2.21 / 2.08 (0.13)
     - 3.50 / 3.40 (0.093)
     - 2.80 / 2.69 (0.11)
     - 0.73 / 0.58 (0.15)
   * - gain at 2.48 GHz (dB)
     - 2.20 / 2.05 (0.15)
     - 3.46 / 3.36 (0.098)
     - 2.76 / 2.64 (0.12)
     - 0.69 / 0.52 (0.17)
   * - worst S11, 2.40 to 2.48 GHz (dB)
     - -17.55 / -17.54 (0.014)
     - -23.89 / -23.82 (0.07)
     - -16.49 / -16.48 (0.0079)
     - -12.16 / -12.16 (0.0025)
   * - NF at 2.44 GHz (dB)
     - 11.10 / 10.75 (0.35)
     - 10.81 / 10.42 (0.39)
     - 10.03 / 9.63 (0.41)
     - 11.43 / 11.13 (0.3)
   * - IIP3, stronger product (dBm)
     - 2.86 / 2.98 (0.12)
     - 3.19 / 3.37 (0.18)
     - 2.06 / 2.19 (0.14)
     - 3.13 / 3.23 (0.1)
   * - supply current (mA)
     - 2.7389 / 2.7389 (0 %)
     - 2.5460 / 2.5460 (0 %)
     - 2.4232 / 2.4232 (0 %)
     - 3.1747 / 3.1747 (0 %)
   * - power-down current (uA)
     - 0.0159 / 0.0159 (0.023 %)
     - 0.0255 / 0.0255 (0.06 %)
     - 0.0003 / 0.0003 (0.69 %)
     - 0.0176 / 0.0176 (0.21 %)

Pin model
~~~~~~~~~

``views/skirl_pins.sv`` models the macro's pins for the receiver's logic. Its parameter CORNER selects the tables.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - type
     - description
   * - pwrdn
     - input
     - logic
     - 1 turns the macro off, in either mode
   * - lowgain
     - input
     - logic
     - 1 selects the low-gain mode's tables
   * - trim3, trim2, trim1, trim0
     - input
     - logic
     - trim code, trim3 the most significant bit
   * - gain_db
     - output
     - real
     - the model's gain at 2.44 GHz at the code, -inf in power-down
   * - supply_ma
     - output
     - real
     - supply current with the reference pin at the code, or the power-down vdd current, in mA
   * - known
     - output
     - logic
     - 1 when every input is 0 or 1

An x or z on any input, in either mode, sets both reals to NaN and known to x. The command bench pins compiles the model with a testbench in Icarus (``iverilog -g2012``), runs all 16 codes at each of the four levels of pwrdn and lowgain, each mode pin at x and at z, and each trim pin at x and at z, at all four corners (416 cases), and counts the cases that differ from the parameter file as Python reads it. The row pin_model holds that count at 0 (0 in the whole run).

Touchstone files
~~~~~~~~~~~~~~~~

``make touchstone`` runs the sparam bench at each corner (two macros between 50 ohm ports, both extracted, at the code that the trim step chooses) which runs it in both modes, and writes ``build/skirl_CORNER.s4p`` for the normal mode and ``build/skirl_CORNER_lowgain.s4p`` for the low-gain mode at the four corners with scikit-rf, 0.1 to 10 GHz in 10 MHz steps. The ports are inp, inn, outp and outn at 50 ohm each. The 100 pF DC blocks and the 150 fF mixer gate loads on the outputs are part of the network. Each file's comment lines name the corner, its process, supply and temperature, the trim code, the mode and the command. A pytest case reads each mode's typical file back and compares its differential S11 at 2.44 GHz (100 ohm) with the sparam bench's figure from the same run.

Comparison with published 2.4 GHz LNAs
--------------------------------------

The table below sets SKIRL beside the LNA of the letter "Ultra-low power series input resonance differential common gate LNA" (Electronics Letters, 2011), whose technique SKIRL uses, and beside the four 2.4 GHz LNAs that the letter compares itself with in its Table 1 (Performance summary and comparisons of 2.4GHz LNAs). Those four are named by the titles in the letter's reference list, and their figures are copied from that table, because the papers themselves were not read here. The table marks one of them as simulation results. The letter's own figures are measured (its section Experiment), with the gain a voltage gain and the power that of the LNA core alone. No other 2.4 GHz CMOS LNA with its gain, noise figure, IIP3 and power could be read in the stored pages that were searched, so none is added.

SKIRL's figures come from the whole run at 28b977a (extracted macro, see Electrical characteristics): in the normal mode the gain of 14.43 dB, the IIP3 of -4.361 dBm and the power of 3.285 mW at typ, and the noise figure of 5.766 dB at slow_hot, the only corner at which the run takes it. The gain lies between 13.64 and 14.44 dB over the four corners. The power is that of the whole macro, the buffer and the 20 uA reference included. The low-gain mode's row takes its gain of 2.209 dB and IIP3 of 2.857 dBm at typ, its noise figure of 10.81 dB at slow_hot and the normal mode's power, since the mode deck reads the same supply power in both modes.

The figure of merit is ``FOM = G f / ((F - 1) P)``, with the gain G and the noise factor F as power ratios (10 to the power of a tenth of the figure in dB), the frequency f in GHz (2.44 for SKIRL and 2.4 for the others) and the power P in mW. Every gain is converted the same way, whatever it measures (for SKIRL the differential voltage at the outputs into the 150 fF loads over that at the input port), so the FOM compares the published dB figures as they stand. The letter's Table 1 takes the gain as an amplitude ratio (10 to the power of a twentieth of the figure in dB), so its FOM column is lower than the FOM here (6.3 against 37.6 for the letter's own LNA). An entry that lacks a figure the FOM needs would get no FOM. The letter's table gives no IIP3 for the SOI LNA, which is written as not published, and its FOM is still computed, because the IIP3 does not enter it.

The table is generated by ``python3 -m skirl.merit``, from the figures typed into ``skirl/merit.py`` and its function ``figure_of_merit``. ``tests/test_merit.py`` checks the function on the letter's LNA worked by hand (37.6, and 6.3 with the gain as an amplitude ratio, which is the letter's own figure) and checks that the table below is the generator's output.

.. list-table::
   :header-rows: 1

   * - LNA
     - figures from
     - process
     - supply (V)
     - frequency (GHz)
     - gain (dB)
     - NF (dB)
     - IIP3 (dBm)
     - power (mW)
     - FOM
   * - SKIRL, normal mode
     - whole run at 28b977a, extracted macro, typ (NF at slow_hot)
     - IHP SG13G2 130 nm BiCMOS, MOS devices only
     - 1.2
     - 2.44
     - 14.43
     - 5.766
     - -4.361
     - 3.285
     - 7.43
   * - SKIRL, low-gain mode
     - whole run at 28b977a, extracted macro, typ (NF at slow_hot)
     - IHP SG13G2 130 nm BiCMOS, MOS devices only
     - 1.2
     - 2.44
     - 2.209
     - 10.81
     - 2.857
     - 3.285
     - 0.112
   * - Ultra-low power series input resonance differential common gate LNA (Electronics Letters, 2011)
     - Table 1 and section Experiment of the letter, measured
     - 0.18 um RF CMOS
     - 1
     - 2.4
     - 15.5
     - 5.2
     - -19
     - 0.98
     - 37.6
   * - A subthreshold low-noise amplifier optimized for ultra-low-power applications in the ISM band (IEEE Trans. Microw. Theory Tech., 2008)
     - Table 1 of the letter
     - 0.18 um
     - 1.8
     - 2.4
     - 21.4
     - 5.2
     - -11
     - 1.13
     - 127
   * - 2.4-GHz fully integrated ESD-protected low-noise amplifier in 130-nm PD SOI CMOS technology (IEEE Trans. Microw. Theory Tech., 2007)
     - Table 1 of the letter
     - 130 nm PD SOI CMOS
     - 1.2
     - 2.4
     - 13
     - 3.6
     - not published
     - 6.5
     - 5.71
   * - Design of a fully integrated switchable transistor CMOS LNA for 2.1/2.4 GHz application (European Microwave Integrated Circuits Conf., 2006)
     - Table 1 of the letter, simulated
     - 0.18 um CMOS
     - 1.8
     - 2.4
     - 14.6
     - 3.7
     - 2.6
     - 12.2
     - 4.22
   * - A compact 2.4/5.2-GHz CMOS dual-band low-noise amplifier (IEEE Microw. Wirel. Compon. Lett., 2005)
     - Table 1 of the letter
     - 0.18 um CMOS
     - 1.8
     - 2.4
     - 10.1
     - 2.9
     - 4
     - 11.7
     - 2.21

Planted faults
--------------

The sign-off plants six faults in the macro's configurations and two in the coils', each a patch in tests/faults/ applied to a copy of the project. The figures are those of the faulty copies in the whole run above.

- The cross-coupling capacitors wired to their own side's gate, in the schematic and the layout. The gain falls to -19.4 to -16.8 dB over the four corners and the gain row fails.
- The 4-unit leg of the trim DAC built with two units, in the schematic and the layout. Codes 4 and 12 then carry less current than codes 3 and 11, the model's least gain step between codes falls to -0.26 to -0.21 dB, and the row trim_step fails. The model still follows the transistors within 0.01 dB, because it reads the faulty core.
- A missing substrate tie in the core's layout, which LVS catches.
- A missing via between the buffer's follower drain rail on Metal3 and its vdd pin on Metal4, which LVS of the buffer catches (``signoff run signoff/skirl_buffer.toml``).
- The iref clamp left out of the power-down switches, in the schematic and the layout. With pwrdn at vdd the reference diode keeps its current and the side branch and the DAC draw from vdd through the pmos switches, so the row pd_current fails at every corner (10.5 to 12.1 uA).
- The TopVia2 cuts between each coil's TopMetal1 underpass and its turns left out (La), or those of the tank's second half. The kit's LVS deck still matches the coil, and the winding check of ``layout/winding.py`` finds the winding open.
- The tank's second vdd label put on that half's dn pin. The sign-off judges this fault on LVS, which already fails on the clean tank for its joined vdd, so the fault is a listed miss; ``tests/test_coil_lvs.py`` fails on its copy.
- The low-gain switch driven from the wrong phase, in the schematic and the layout: the NAND's lowgain leg takes pdb, so the switch gate follows pwrdn and sits at vss in the normal mode. The shunt then loads the drains with lowgain at vss, and the gain row fails at every corner (1.34 to 4.72 dB).

Coils
-----

The specification's top level and every figure above use lumped coils of Q 10. The four coils are also drawn from the kit's inductor generators as two blocks, each modelled from EM runs and signed off on its own; the macro is not yet placed with them.

.. list-table::
   :header-rows: 1

   * - Figure at 2.44 GHz, 27 C
     - skirl_la (each La)
     - skirl_lt (tank, a side)
   * - generator
     - inductor2, 2 turns, 8 um wide, 2.1 um space, 171 um inside
     - two inductor2 mirrored about vdd, 100 um apart, each 4 turns, 12 um wide, 2.1 um space, 191 um inside
   * - size
     - 207.22 um across
     - 299.66 um across each half, 0.180 mm2 for the pair
   * - L, volume EM run
     - 1.499 nH (la_volume)
     - 7.017 nH (lt_volume)
   * - Q, volume EM run
     - 8.40
     - 10.98
   * - parallel resistance
     - not a figure of a series coil
     - 1181 ohm
   * - self-resonance
     - above 10 GHz in the run, 22.8 GHz in the fit
     - 5.87 GHz
   * - Q at -40 and 85 C (EM runs)
     - 10.35 and 7.23
     - 12.6 and 9.93 (lt_volume_cold, lt_volume_hot), not yet in the fit
   * - Q at slow_hot and fast_cold (coil deck on the fit)
     - 5.77 and 13.31
     - 8.46 and 16.29
   * - fit error, L and Q from 2.0 to 3.0 GHz, S to 10 GHz
     - 0.11 %, 0.18 %, 0.0012
     - 0.025 %, 0.073 %, 0.0021

Each run is built by gds2palace on the kit's EM stackup SG13G2_FEM_200um and solved by Palace with volume conductors, second-order elements and 5 um cells, with 400 um of margin to the side and 800 um of air, from 0.1 to 10 GHz. La with 3.5 um cells moved L by +0.3 % and Q by +1.0 %, and a surface-conductor run read Q 24 % high. The tank half with 3.5 um cells moved L by -0.7 % and Q by +2.9 % (Rp from 1191 to 1212 ohm), so the 5 um run behind the fit reads its Q about 3 % low, and its surface run read Q 12 % high. La's runs took 12.7 to 15.3 minutes and 3.4 to 4.9 GB on three processes, the tank's 27 minutes and 7.3 GB (runs/coils.md, where the metals' temperature coefficients and sheet resistance limits are said to be unconfirmed against the process specification). The Q at slow_hot is the fit at 85 C with the top metal's maximum sheet resistance, which the kit's corners do not carry and the parameter coil_metal sets.

.. figure:: coils.png

   L and Q against frequency from each coil's volume EM run (points) and its fitted subcircuit (lines), runs/coil_curves.md (``make coil-curves``).

.. figure:: skirl_la_layout.png

   skirl_la as drawn by layout/coil.py.

.. figure:: skirl_lt_layout.png

   skirl_lt as drawn by layout/coil.py, its fill blockages hidden.

Layout
------

The macro measures 104.00 x 182.93 um (19025 um2, figure skirl_macro.area_um2 of ``signoff run signoff/skirl_macro.toml``). ``layout/skirl_macro.tcl`` places the three drawn blocks on one axis, the core at the bottom, the tank block above it and the buffer at the top, and joins them with straight wires. Each block is drawn by its own script from the kit's generators and has a configuration of its own with DRC, LVS, a capacitance-only extraction and one gain row. The helpers that the scripts share (rectangles, wires, via stacks, plates, ties, pins and the GDS writer) are in ``layout/draw.tcl``.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - LVS
     - Extracted wiring (fF)
     - Row of its own: typ, slow_hot, fast_cold
   * - skirl_core
     - 98.45 x 100.50
     - 9894
     - 84 devices, 18 ports
     - 711.3
     - core_gain, 14.36, 13.83 and 14.37 dB
   * - skirl_tank
     - 49.62 x 43.89
     - 2178
     - 16 devices, 6 ports
     - 53.2
     - tank_gain, 14.33, 13.59 and 14.46 dB
   * - skirl_buffer
     - 37.96 x 33.91
     - 1287
     - 27 devices, 8 ports
     - 126.1
     - buffer_block_gain, -1.74, -1.86 and -1.56 dB
   * - skirl_macro
     - 104.00 x 182.93
     - 19025
     - 127 devices, 15 ports
     - 1059.3
     - macro_gain, 14.43, 13.64 and 14.44 dB

The figures of this table, with every block's DRC count (none) and the extracted capacitance of each RF net, are kept in runs/physical.md, which ``make physical`` writes from the whole runs of the four configurations.

The source pins sp and sn reach the pair's source buses through plates that widen each bus on Metal3 and step up through arrays of cuts to TopMetal2, and run out to the east (sp) and west (sn) edges over their own cross-coupling capacitors, so the lead's capacitance to the capacitor's top plate lies beside that capacitor. The coil pins dp and dn are tabs of the tank capacitors' TopMetal1 plates at the west and east edges, so the tank's circulating current does not pass through the wires to the pair. The drains reach the tank capacitors on Metal5 and TopMetal1, and the buffer inputs reach the capacitor plates on TopMetal1 over the tank. vbuf runs on Metal4 round the west side of the core, and vdd on a Metal4 wire from its stripe past the east side of the core and the tank to the buffer, landing on the core's vdd track through a row of 25 cuts. The tie rings of the blocks are joined by Metal1 straps. Each supply's stripe steps down through plates of every metal and arrays of cuts, vss to the core's south tie ring either side of the iref wire and vdd to its Metal4 wire, and each column steps down to vss's Metal1 straps across the gap between the tank and the buffer or to vdd's Metal4 wire.

A capacitance-only extraction leaves out the leads' series resistance, which carries the coils' current. ``python3 -m layout.leads`` (run by ``make rules``) works out each lead's resistance from the GDS by solving the current flow through the drawn metal and cuts on a 0.1 um grid, with the kit's typical sheet and cut resistances from its Magic extraction rules, from the coil pin to the core's source bus (sp, sn) or to the capacitor's plate over the MIM (dp, dn). It fails when a lead is over 0.3 ohm or when the top level's lead resistor differs from it by more than 5 milliohm. The leads are 0.1878 ohm (sp), 0.2709 ohm (sn) and 0.0850 ohm (dp and dn), and cells/skirl.spice holds these values. The sn lead is the longer path because its landing sits between the source and drain buses. The resistance inside each block (its single-cut via stacks among them) is not in any figure.

The core keeps the arrangement described in its script: the pair as interleaved two-finger units between shorted dummies, its drains on Metal4 over the top of the fingers and its sources on Metal3 over the bottom, the replica beside the pair, the reference diode, DAC legs and side branch leg as 41 common-centroid units, the pmos mirror as a common-centroid row in one n-well, and the power-down switches past the DAC's leg switches. The tank block holds the two capacitors at its outer corners and the two damping strips on the axis, mirrored, with the low-gain shunt's rsil strips above the capacitors, the switch's two halves on the axis and the gate logic under them in the switch's n-well. The core holds the R1 footers in a row of its own under R1, and the buffer its footer beside the sinks. pwrdnb runs from the core's east edge round the tank to the buffer, and pwrdn and lowgain rise east of it into the tank. The buffer draws each follower as eight two-finger units and each sink as two, both sides interleaved in one row between dummies, with the stoppers, the sink feeds and the coupling capacitors mirrored about the axis. Every N+ area of the macro lies within 13.7 um of a substrate tie (``make rules``).

.. figure:: skirl_macro_layout.png

   skirl_macro as drawn by layout/skirl_macro.tcl (``make layout-png``).

.. figure:: skirl_core_layout.png

   skirl_core as drawn by layout/skirl_core.tcl.
