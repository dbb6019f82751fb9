SKIRL 2.4 GHz differential low-noise amplifier
===============================================

SKIRL is a differential low-noise amplifier hard macro for the 2.40 to 2.48 GHz band of an IEEE 802.15.4 receiver, built on IHP SG13G2 from sg13_lv devices at 1.2 V. Its input is a common-gate pair whose gates are cross-coupled to the opposite sources through capacitors, so the gate-source swing of each device is 1.7 to 1.9 times its source swing (1.74 in the whole macro from the gain bench, extracted macro, and 1.87 with the drains held in the model's core bench, extracted core, typ, whole run below). A series coil La at each source node resonates the node's capacitance and sets the 100 ohm differential match. The drains drive a parallel LC tank to vdd, and a source-follower pair drives the mixer's gate capacitance. Each follower's current sink is mirrored from the bias and also driven from the opposite drain through about 25 fF, so the buffer keeps the gain of a plain follower of twice its current. A replica mirror sets the pair current from an external 20 uA reference, and a 4-bit binary code scales it, so the gain of each part can be trimmed to 14 dB at production test. A power-down pin turns every current path off.

The macro is drawn as one layout of three blocks: the core (the pair, R1, the cross-coupling capacitors, the gate feeds and the whole bias), the tank's capacitors and damping resistors, and the buffer. Every figure of the whole macro below is simulated from the macro's extraction (capacitance only), with the coils as lumped coils of Q 10 and the resistance of each coil lead, worked out from the layout, added at the top level.

Pins
----

The macro skirl_macro is the drawn layout of the core, the tank's capacitors and damping, and the buffer. Its four coils sit outside it: La from each RF input to the source pin sp or sn, and Lt from vdd to each drain pin dp or dn. The top level skirl (cells/skirl.spice) adds the coils, one resistor for each lead from a coil pin to its node, and the wire estimates outside the macro, and its input pins are inp and inn. Places are given from the macro's lower left corner, which lies at (-52.0, -71.6) um in the layout's own coordinates, and the macro is 104.00 x 169.03 um (17579 um2).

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
     - input
     - RF
     - source node of each side, at about 0.18 V DC (typ), through La to an AC-coupled 50 ohm source
     - TopMetal2
     - sp on the east edge, y 60.1 to 67.9; sn on the west edge, y 70.0 to 81.6
   * - dp, dn
     - inout
     - RF
     - drain of each side, within 20 mV of vdd DC, through Lt (7 nH, Q 10) to vdd
     - TopMetal1
     - dp on the west edge, dn on the east edge, y 96.86 to 102.86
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
     - south edge, x 20.18 to 20.58
   * - trim3 to trim0
     - input
     - CMOS level
     - vss or vdd, static, trim3 the most significant bit
     - Metal2
     - south edge, x 91.47 (trim3), 89.66 (trim2), 87.84 (trim1) and 86.03 (trim0), each 0.2 wide
   * - pwrdn
     - input
     - CMOS level
     - vdd turns the macro off, vss runs it
     - Metal2
     - south edge, x 92.42 to 92.62
   * - vdd
     - supply
     - supply
     - 1.08 to 1.32 V
     - Metal4
     - south edge, x 78.9 to 81.4
   * - vss
     - supply
     - supply
     - 0 V, the substrate ties of every block
     - Metal1
     - south edge, x 47.0 to 57.0

The LEF abstract ``build/skirl_macro.lef`` is written from the layout by ``make lef`` and checked by the sign-off's lef check (``signoff run signoff/skirl_macro.toml``). It holds these pins and covers all other metal, Metal1 to TopMetal2, with obstructions.

The DC levels at typ in the whole run below are 0.178 V at the source nodes on code 6 (the model's core bench, extracted core) and 0.652 V at the outputs (the tone bench, extracted macro). In power-down the outputs rest at 0.78 to 1.09 V over the four corners (1.01 V at typ) and the iref pin 6 to 10 mV above vss (powerdown bench, extracted macro).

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
   * - Source impedance, differential, AC-coupled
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

The figures come from the whole runs of ``signoff/skirl.toml`` and of the four drawn configurations at commit e8402cb, made on 2026-12-24 by ``.ci/run`` in the working copy, whose verdicts were all SIGNOFF PASS (the README names the kit and tool versions). Every figure of the whole macro is a transistor simulation of the macro's extraction (capacitance only) with the coils, the lead resistors and the outside wire estimates of the top level, which the sign-off calls "schematic" because the coils have no layout. The buffer row comes from a block bench of the core, tank and buffer, each from its own extraction. "model" is the Python model on block benches of the blocks' extractions.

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
     -
     - 14.29
     - 13.59
     - dB
   * - s11
     - ≤ -8
     - ≤ -12
     - -20.59
     - -14.03
     - dB
   * - nf
     - ≤ 6.5
     - ≤ 5.8
     -
     - 5.769
     - dB
   * - iip3
     - ≥ -16
     - ≥ -6
     - -4.062
     - -4.434
     - dBm
   * - iip3_typ
     - ≥ -12 (stretch)
     - ≥ -6
     - -4.062
     - -4.062
     - dBm
   * - mu
     - ≥ 1
     - ≥ 1.5
     - 1.603
     - 1.565
     -
   * - trimmed_gain
     - ≥ 13 and ≤ 15
     - ≥ 13.4 and ≤ 14.6
     - 14.23 to 14.47
     - 13.54 to 14.47
     - dB
   * - untrimmed_gain
     - none (stretch)
     -
     - 14.34 to 14.8
     - 13.47
     - dB
   * - power
     - ≤ 6
     - ≤ 3.3 and ≤ 4.5
     - 3.215
     - 3.215
     - mW
   * - function_typ
     - ≥ 12
     -
     - 14.27
     - 14.27
     - dB
   * - function
     - ≥ 12
     -
     - 14.27
     - 13.51
     - dB
   * - model_gain
     - ≤ 0.5
     -
     - 0.01668
     - 0.149
     - dB
   * - p1db
     - ≥ -26 (stretch)
     -
     - -12.88
     - -13.42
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
     - 14.29
     - 13.59
     - 14.09
     - 14.37
     - schematic, skirl_macro extracted
   * - s11
     - ≤ -8
     - dB
     - -20.59
     - -27.53
     - -17.06
     - -14.03
     - schematic, skirl_macro extracted
   * - nf
     - ≤ 6.5
     - dB
     -
     - 5.769
     -
     -
     - schematic, skirl_macro extracted
   * - iip3
     - ≥ -16
     - dBm
     - -4.062
     - -4.434
     - -3.182
     - -3.222
     - schematic, skirl_macro extracted
   * - iip3_typ
     - ≥ -12 (stretch)
     - dBm
     - -4.062
     -
     -
     -
     - schematic, skirl_macro extracted
   * - mu
     - ≥ 1
     -
     - 1.603
     - 1.565
     - 1.698
     - 1.653
     - schematic, skirl_macro extracted
   * - trimmed_gain
     - ≥ 13 and ≤ 15
     - dB
     - 14.23 to 14.47
     - 13.54 to 13.81
     - 14.06 to 14.35
     - 14.32 to 14.42
     - schematic, skirl_macro extracted
   * - untrimmed_gain
     - none (stretch)
     - dB
     - 14.34 to 14.8
     - 13.47 to 13.92
     - 13.9 to 14.44
     - 13.9 to 14.4
     - schematic, skirl_macro extracted
   * - power
     - ≤ 6
     - mW
     - 3.215
     -
     -
     -
     - schematic, skirl_macro extracted
   * - function_typ
     - ≥ 12
     - dB
     - 14.27
     -
     -
     -
     - schematic, skirl_macro extracted
   * - function
     - ≥ 12
     - dB
     - 14.27
     - 13.51
     - 14.04
     - 14.37
     - schematic, skirl_macro extracted
   * - model_gain
     - ≤ 0.5
     - dB
     - 0.01668
     - 0.149
     - 0.1018
     - 0.1471
     - model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted
   * - p1db
     - ≥ -26 (stretch)
     - dBm
     - -12.88
     - -13.42
     - -11.61
     - -11.74
     - model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted
   * - vb_margin
     - ≥ 0.2
     - V
     - 0.4236
     - 0.205
     - 0.298
     - 0.6449
     - schematic, skirl_macro extracted
   * - mu_cm
     - ≥ 1.5
     -
     - 1.638
     - 1.595
     - 1.742
     - 1.695
     - schematic, skirl_macro extracted
   * - buffer_gain
     - ≥ -2.6
     - dB
     - -1.72
     - -1.837
     - -1.299
     - -1.539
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
     - 6
     - 7
     - 7
     - 9
     - schematic, skirl_macro extracted
   * - code_sparam
     - none (stretch)
     -
     - 6
     - 7
     - 7
     - 9
     - schematic, skirl_macro extracted
   * - code_noise
     - none (stretch)
     -
     - 6
     - 7
     - 7
     - 9
     - schematic, skirl_macro extracted
   * - code_twotone
     - none (stretch)
     -
     - 6
     - 7
     - 7
     - 9
     - schematic, skirl_macro extracted
   * - code_tone
     - none (stretch)
     -
     - 6
     - 7
     - 7
     - 9
     - schematic, skirl_macro extracted
   * - cm_decay
     - ≤ 1
     - mV
     - 0.2471
     - 0.223
     - 0.2039
     - 0.2103
     - schematic, skirl_macro extracted
   * - trim_step
     - ≥ 0.05
     - dB
     - 0.1119
     - 0.1128
     - 0.1137
     - 0.1045
     - model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted
   * - model_iip3
     - ≤ 2
     - dB
     - 0.03929
     - 0.1275
     - 0.0563
     - 0.1895
     - model, blocks schematic, skirl_core and skirl_tank and skirl_buffer and skirl_macro extracted
   * - power_aim
     - ≤ 3.3
     - mW
     - 3.215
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
     - 4.122
     - schematic, skirl_macro extracted
   * - nf_margin
     - ≤ 5.8
     - dB
     -
     - 5.769
     -
     -
     - schematic, skirl_macro extracted
   * - trimmed_margin
     - ≥ 13.4 and ≤ 14.6
     - dB
     - 14.23 to 14.47
     - 13.54 to 13.81
     - 14.06 to 14.35
     - 14.32 to 14.42
     - schematic, skirl_macro extracted
   * - s11_margin
     - ≤ -12
     - dB
     - -20.59
     - -27.53
     - -17.06
     - -14.03
     - schematic, skirl_macro extracted
   * - band_low
     - ≥ 13
     - dB
     - 14.36
     - 13.99
     - 14.39
     - 14.21
     - schematic, skirl_macro extracted
   * - band_high
     - ≥ 13
     - dB
     - 14.1
     - 13.1
     - 13.7
     - 14.43
     - schematic, skirl_macro extracted
   * - iip3_margin
     - ≥ -6
     - dBm
     - -4.062
     - -4.434
     - -3.182
     - -3.222
     - schematic, skirl_macro extracted
   * - mu_margin
     - ≥ 1.5
     -
     - 1.603
     - 1.565
     - 1.698
     - 1.653
     - schematic, skirl_macro extracted
   * - pd_current
     - ≤ 1
     - uA
     - 0.04078
     - 0.08879
     - 0.004394
     - 0.02133
     - schematic, skirl_macro extracted
   * - wake_time
     - ≤ 500
     - ns
     - 129.8
     - 147.8
     - 139.8
     - 91.84
     - schematic, skirl_macro extracted
   * - wake_aim
     - ≤ 200 (stretch)
     - ns
     - 129.8
     - 147.8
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
     - 0.0261
     - 0.1794
     - 0.1236
     - 0.195
     - schematic, skirl_macro extracted
   * - view_band_low
     - ≤ 1
     - dB
     - 0.0866
     - 0.1274
     - 0.0785
     - 0.2241
     - schematic, skirl_macro extracted
   * - view_band_high
     - ≤ 1
     - dB
     - 0.0273
     - 0.2173
     - 0.1585
     - 0.1582
     - schematic, skirl_macro extracted
   * - view_s11
     - ≤ 3
     - dB
     - 0.6543
     - 2.649
     - 0.4662
     - 0.0002
     - schematic, skirl_macro extracted
   * - view_nf
     - ≤ 0.5
     - dB
     - 0.174
     - 0.2344
     - 0.188
     - 0.1179
     - schematic, skirl_macro extracted
   * - view_iip3
     - ≤ 2
     - dB
     - 0.1275
     - 0.02877
     - 0.06778
     - 0.2065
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
     - 0
     - 0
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

Power-down
----------

With pwrdn at vdd, switches in the core clamp iref to vss, pull vb, the DAC cascode gate and the buffer sinks' bias vbuf to vss, and pull the pmos mirror's gates to vdd. Every bias node then sits at a rail, the pair and the buffer sinks are off, and the reference, if it stays on, flows into the clamp. The switches are on bias nodes only, so the RF rows with pwrdn at vss are those of the electrical characteristics above. The figures below come from benches/powerdown.sp in the whole run above (extracted macro), with the reference model (20 uA, 1 Mohm and 1 pF) fed from a supply of its own, so that the vdd current is the macro's own. The wake-up is timed from pwrdn falling (a 1 ns edge through 10 kohm) until a -40 dBm tone at 2.44 GHz lies within 0.5 dB of its gain 500 ns later and the output common mode within 10 mV of its level then, in every later window of 24 periods. The wake-up run starts from power-down entered with the supply ramp, which leaves every bias node at the rail that its switch sets.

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
     - 0.041
     - 0.089
     - 0.004
     - 0.021
   * - iref pin with the reference on
     - mV
     - 7.0
     - 9.8
     - 8.3
     - 5.6
   * - output level in power-down
     - V
     - 1.007
     - 0.878
     - 0.775
     - 1.094
   * - wake-up time
     - ns
     - 130
     - 148
     - 140
     - 92

The project's rows hold the current at 1 uA, the wake-up at 500 ns (200 ns is the aim) and the iref pin inside the rails. At the leakage crossing of ff, 1.32 V and 85 C, which lies outside the four corners of the sign-off, the current is 1.91 uA (runs/crossings.md), because the pair and the buffer sinks leak with their gates at vss and 1.3 V across them.

Supply current against trim code
--------------------------------

The supply current includes the reference current and is taken at each corner's own supply and temperature (``make current``, runs/supply_current.md, extracted macro). At the typical trimmed code 6 it is 2.68 mA, or 3.22 mW, which agrees with the tone bench's 3.215 mW.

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

Each curve is drawn by ``make plots`` (doc/plots.py) from a record under runs/, named in its caption.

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

The aim lies 0.35 dB above 14 dB, in the middle of the drift of the gain with the code held from the tester's conditions, which is -0.69 dB at slow_hot, -0.14 dB at slow_cold and +0.03 dB at fast_cold at code 8 (runs/code_sweep.md). The offsets D(c) are the model's gain against code at typical, 27 C and 1.20 V, relative to code 8, and are generated into ``benches/trim.inc`` by ``make table``. The same file is read by every bench and by ``skirl/trim.py``.

.. list-table::
   :header-rows: 1

   * - code c
     - D(c) (dB)
   * - 0
     - -1.737
   * - 1
     - -1.458
   * - 2
     - -1.205
   * - 3
     - -0.969
   * - 4
     - -0.746
   * - 5
     - -0.540
   * - 6
     - -0.350
   * - 7
     - -0.173
   * - 8
     - 0.000
   * - 9
     - 0.159
   * - 10
     - 0.309
   * - 11
     - 0.451
   * - 12
     - 0.585
   * - 13
     - 0.712
   * - 14
     - 0.835
   * - 15
     - 0.950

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
     - 14.29
     - 13.59
     - 14.09
     - 14.37
   * - gain, model
     - dB
     - 14.28
     - 13.74
     - 14.19
     - 14.22
   * - difference
     - dB
     - 0.017
     - 0.149
     - 0.102
     - 0.147
   * - trim code
     -
     - 6
     - 7
     - 7
     - 9
   * - source step-up
     - dB
     - -0.01
     - 0.31
     - -0.19
     - -0.76
   * - gate boost
     -
     - 1.87
     - 1.88
     - 1.88
     - 1.84
   * - pair current
     - mA
     - 0.816
     - 0.802
     - 0.725
     - 0.978
   * - pair gm
     - mS
     - 9.71
     - 8.63
     - 10.18
     - 12.42
   * - node resistance
     - ohm
     - 50.4
     - 56.3
     - 45.1
     - 39.2
   * - drain step-up
     - dB
     - 16.01
     - 15.26
     - 15.69
     - 16.52
   * - tank impedance
     - ohm
     - 328
     - 418
     - 360
     - 256
   * - buffer
     - dB
     - -1.72
     - -1.84
     - -1.30
     - -1.54
   * - S11
     - dB
     - -21.6
     - -29.4
     - -17.5
     - -14.3
   * - NF
     - dB
     - 5.13
     - 5.52
     - 4.48
     - 4.62
   * - P1dB
     - dBm
     - -12.9
     - -13.4
     - -11.6
     - -11.7
   * - IIP3
     - dBm
     - -4.02
     - -4.56
     - -3.24
     - -3.03
   * - IIP3, two-tone of the transistors
     - dBm
     - -4.06
     - -4.43
     - -3.18
     - -3.22
   * - IIP3 difference
     - dB
     - 0.04
     - 0.13
     - 0.06
     - 0.19
   * - third-order term, pair
     - dB
     - -14.7
     - -19.4
     - -14.8
     - -14.6
   * - third-order term, buffer
     - dB
     - -2.0
     - -2.0
     - -2.7
     - -2.0
   * - third-order term, source common mode
     - dB
     - -10.0
     - -12.1
     - -6.5
     - -8.1
   * - third-order term, source node feedback
     - dB
     - -19.8
     - -20.4
     - -14.9
     - -18.0
   * - 10 MHz line, source common mode
     - uV
     - 406
     - 450
     - 527
     - 321
   * - 10 MHz line, vb
     - uV
     - 106
     - 133
     - 108
     - 67
   * - supply current
     - mA
     - 2.680
     - 2.566
     - 2.455
     - 3.122
   * - power-down current
     - uA
     - 0.041
     - 0.091
     - 0.000
     - 0.021
   * - least code step
     - dB
     - 0.112
     - 0.113
     - 0.114
     - 0.104
   * - noise share, source
     - %
     - 30.7
     - 28.0
     - 35.6
     - 34.5
   * - noise share, pair
     - %
     - 22.6
     - 24.0
     - 19.5
     - 18.9
   * - noise share, tank
     - %
     - 23.6
     - 23.6
     - 21.4
     - 21.7
   * - noise share, buffer
     - %
     - 11.9
     - 14.7
     - 12.3
     - 11.3
   * - noise share, R1
     - %
     - 9.7
     - 7.9
     - 9.6
     - 12.2
   * - noise share, La
     - %
     - 1.6
     - 1.8
     - 1.4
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

The model's noise figure reads 0.18 to 0.25 dB below the transistors over the four corners (5.52 against 5.77 dB at slow_hot and 5.13 against 5.31 dB at typ, model bench and noise bench of the whole run, the model on the blocks' extractions and the transistors on the extracted macro, as for every figure of this paragraph). Its intercept lies 0.04 to 0.19 dB from the two-tone of the whole macro at the four corners (-4.02 against -4.06 dBm at typ, -3.24 against -3.18 dBm at slow_cold), and 0.0 to 0.1 dB from it against supply and temperature at typ. The buffer sets the intercept at every corner: its term lies 2.0 to 2.7 dB under the sum of the four at the stronger product (2.43 GHz), the source common mode's 6.5 to 12.1 dB under it, the pair's own 14.6 to 19.4 dB and the source node's feedback 14.9 to 20.4 dB. The source common mode's term is largest at slow_cold, where its 10 MHz line on the source nodes is 527 uV against 406 uV at typ. The terms add at 2.43 GHz and partly cancel at 2.46 GHz, so the intercepts of the two products differ by 0.9 to 1.8 dB in the model and 0.9 to 1.9 dB in the two-tone. Against code the intercept falls from -2.7 dBm at code 0 to -5.3 dBm at code 15, because the buffer, whose current does not move with the code, sees a larger drain swing at the higher codes. The compression point is set by the buffer too: its output falls 1 dB below its small-signal gain near 0.27 V per side and saturates near 0.59 V per side (large-signal bench of the whole run at typ, code 6).

Views
-----

Three views of the macro are made for a receiver's own design work. The Verilog-A view and the pin model read their figures from one parameter file, ``views/skirl_params.vh``, which ``make views`` generates from the model bench at the four corners and which is committed. It holds, for each corner (index 0 typ, 1 slow_hot, 2 slow_cold, 3 fast_cold), the model's gain at 2.44 GHz and the supply current with the reference pin at every code, the vdd current in power-down, the code that the trim step chooses, and the fits of the Verilog-A view. The Touchstone files are simulated from the extracted macro and are not committed.

Verilog-A view
~~~~~~~~~~~~~~

``views/skirl.va`` (module skirl_view, pins in the order of the skirl subcircuit) is compiled by OpenVAF into ``build/skirl_view.osdi`` with ``make view``. It is continuous-time only. A deck loads it in its control section and places it as a device:

.. code-block:: none

   .model skirl_view_model skirl_view corner=0
   nlna inp inn outp outn iref trim3 trim2 trim1 trim0 pwrdn vdd vss skirl_view_model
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
     - the model's input impedance at the trimmed code, 2.40 to 2.48 GHz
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
   * - trim and pwrdn
     - each pin compared with vdd/2 over 20 mV, trim3 the most significant bit
     -
   * - supply
     - the table's current at the code from vdd to vss, less the reference pin's own, or the power-down current
     - the model bench's operating points of the whole macro
   * - reference pin
     - 25 kohm to vss, 500 ohm in power-down
     - parameters riref and riref_pd, not fitted

The input impedance, the band shape, the intercept and the compression point are those of the trimmed code at every code. The view's only noise is its port noise. The supply currents come from the same operating points of the macro in the same fixture as the comparison below reads, so their agreement shows only that the view applies the table at the right code.

The command bench view places the view and the extracted macro in the gain fixture at each corner, both at the code that the transistors' trim step chooses, and runs the AC, noise and two-tone decks on both. The project's rows hold the differences below. Figures from the whole run named in Electrical characteristics (extracted macro against the view):

.. list-table::
   :header-rows: 1

   * - figure, transistors / view (difference)
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - trim code
     - 6
     - 7
     - 7
     - 9
   * - gain at 2.44 GHz (dB)
     - 14.29 / 14.27 (0.026)
     - 13.59 / 13.77 (0.18)
     - 14.09 / 14.21 (0.12)
     - 14.37 / 14.17 (0.2)
   * - gain at 2.40 GHz (dB)
     - 14.36 / 14.28 (0.087)
     - 13.99 / 14.12 (0.13)
     - 14.39 / 14.47 (0.079)
     - 14.21 / 13.99 (0.22)
   * - gain at 2.48 GHz (dB)
     - 14.10 / 14.13 (0.027)
     - 13.10 / 13.32 (0.22)
     - 13.70 / 13.86 (0.16)
     - 14.43 / 14.28 (0.16)
   * - worst S11, 2.40 to 2.48 GHz (dB)
     - -21.58 / -22.24 (0.65)
     - -28.41 / -31.06 (2.6)
     - -17.43 / -17.90 (0.47)
     - -14.47 / -14.47 (0.0002)
   * - NF at 2.44 GHz (dB)
     - 5.31 / 5.14 (0.17)
     - 5.77 / 5.53 (0.23)
     - 4.68 / 4.49 (0.19)
     - 4.75 / 4.63 (0.12)
   * - IIP3, stronger product (dBm)
     - -4.06 / -3.93 (0.13)
     - -4.43 / -4.41 (0.029)
     - -3.18 / -3.11 (0.068)
     - -3.22 / -3.02 (0.21)
   * - supply current (mA)
     - 2.6799 / 2.6799 (0 %)
     - 2.5662 / 2.5662 (0 %)
     - 2.4547 / 2.4547 (0 %)
     - 3.1225 / 3.1225 (0 %)
   * - power-down current (uA)
     - 0.0411 / 0.0411 (0 %)
     - 0.0910 / 0.0910 (0 %)
     - 0.0003 / 0.0003 (0 %)
     - 0.0205 / 0.0205 (0 %)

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
     - 1 turns the macro off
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

An x or z on any input, in either mode, sets both reals to NaN and known to x. The command bench pins compiles the model with a testbench in Icarus (``iverilog -g2012``), runs all 16 codes in both modes and each input at x and at z at all four corners, and counts the cases that differ from the parameter file as Python reads it. The row pin_model holds that count at 0 (0 in the whole run).

Touchstone files
~~~~~~~~~~~~~~~~

``make touchstone`` runs the sparam bench at each corner (two macros between 50 ohm ports, both extracted, at the code that the trim step chooses) and writes ``build/skirl_typ.s4p``, ``build/skirl_slow_hot.s4p``, ``build/skirl_slow_cold.s4p`` and ``build/skirl_fast_cold.s4p`` with scikit-rf, 0.1 to 10 GHz in 10 MHz steps. The ports are inp, inn, outp and outn at 50 ohm each. The 100 pF DC blocks and the 150 fF mixer gate loads on the outputs are part of the network. Each file's comment lines name the corner, its process, supply and temperature, the trim code and the command. A pytest case reads the typical file back and compares its differential S11 at 2.44 GHz (100 ohm) with the sparam bench's figure from the same run.

Planted faults
--------------

The sign-off plants five faults, each a patch in tests/faults/ applied to a copy of the project. The figures are those of the faulty copies in the whole run above.

- The cross-coupling capacitors wired to their own side's gate, in the schematic and the layout. The gain falls to -5.7 to -4.6 dB over the four corners and the gain row fails.
- The 4-unit leg of the trim DAC built with two units, in the schematic and the layout. Codes 4 and 12 then carry less current than codes 3 and 11, the model's least gain step between codes falls to -0.26 to -0.21 dB, and the row trim_step fails. The model still follows the transistors within 0.01 dB, because it reads the faulty core.
- A missing substrate tie in the core's layout, which LVS catches.
- A missing via between the buffer's follower drain rail on Metal3 and its vdd pin on Metal4, which LVS of the buffer catches (``signoff run signoff/skirl_buffer.toml``).
- The iref clamp left out of the power-down switches, in the schematic and the layout. With pwrdn at vdd the reference diode keeps its current and the side branch and the DAC draw from vdd through the pmos switches, so the row pd_current fails at every corner (10.5 to 12.1 uA).

Layout
------

The macro measures 104.00 x 169.03 um (17579 um2, figure skirl_macro.area_um2 of ``signoff run signoff/skirl_macro.toml``). ``layout/skirl_macro.tcl`` places the three drawn blocks on one axis, the core at the bottom, the tank block above it and the buffer at the top, and joins them with straight wires. Each block is drawn by its own script from the kit's generators and has a configuration of its own with DRC, LVS, a capacitance-only extraction and one gain row. The helpers that the scripts share (rectangles, wires, via stacks, ties, pins and the GDS writer) are in ``layout/draw.tcl``.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - LVS
     - Extracted wiring (fF)
     - Row of its own: typ, slow_hot, fast_cold
   * - skirl_core
     - 97.96 x 86.60
     - 8483
     - 81 devices, 17 ports
     - 475.7
     - core_gain, 14.42, 13.65 and 14.38 dB
   * - skirl_tank
     - 50.8 x 43.9
     - 2231
     - 6 devices, 4 ports
     - 24.3
     - tank_gain, 14.41, 13.61 and 14.40 dB
   * - skirl_buffer
     - 37.96 x 33.91
     - 1287
     - 26 devices, 7 ports
     - 103.1
     - buffer_block_gain, -1.72, -1.84 and -1.54 dB
   * - skirl_macro
     - 104.00 x 169.03
     - 17579
     - 113 devices, 14 ports
     - 710.4
     - macro_gain, 14.29, 13.59 and 14.37 dB

The figures of this table, with every block's DRC count (none) and the extracted capacitance of each RF net, are kept in runs/physical.md, which ``make physical`` writes from the whole runs of the four configurations.

The source pins sp and sn reach the pair's source buses through plates that widen each bus on Metal3 and step up through arrays of cuts to TopMetal2, and run out to the east (sp) and west (sn) edges over their own cross-coupling capacitors, so the lead's capacitance to the capacitor's top plate lies beside that capacitor. The coil pins dp and dn are tabs of the tank capacitors' TopMetal1 plates at the west and east edges, so the tank's circulating current does not pass through the wires to the pair. The drains reach the tank capacitors on Metal5 and TopMetal1, and the buffer inputs reach the capacitor plates on TopMetal1 over the tank. vbuf runs on Metal4 round the west side of the core, and vdd on a Metal4 wire past the east side of the core and the tank. The tie rings of the blocks are joined by Metal1 straps.

A capacitance-only extraction leaves out the leads' series resistance, which carries the coils' current. ``python3 -m layout.leads`` (run by ``make rules``) works out each lead's resistance from the GDS by solving the current flow through the drawn metal and cuts on a 0.1 um grid, with the kit's typical sheet and cut resistances from its Magic extraction rules, from the coil pin to the core's source bus (sp, sn) or to the capacitor's plate over the MIM (dp, dn). It fails when a lead is over 0.3 ohm or when the top level's lead resistor differs from it by more than 5 milliohm. The leads are 0.1878 ohm (sp), 0.2709 ohm (sn) and 0.0832 ohm (dp and dn), and cells/skirl.spice holds these values. The sn lead is the longer path because its landing sits between the source and drain buses. The resistance inside each block (its single-cut via stacks among them) is not in any figure.

The core keeps the arrangement described in its script: the pair as interleaved two-finger units between shorted dummies, its drains on Metal4 over the top of the fingers and its sources on Metal3 over the bottom, the replica beside the pair, the reference diode, DAC legs and side branch leg as 41 common-centroid units, the pmos mirror as a common-centroid row in one n-well, and the power-down switches past the DAC's leg switches. The tank block holds the two capacitors at its outer corners and the two damping strips on the axis, mirrored. The buffer draws each follower as eight two-finger units and each sink as two, both sides interleaved in one row between dummies, with the stoppers, the sink feeds and the coupling capacitors mirrored about the axis. Every N+ area of the macro lies within 13.7 um of a substrate tie (``make rules``).

.. figure:: skirl_macro_layout.png

   skirl_macro as drawn by layout/skirl_macro.tcl (``make layout-png``).

.. figure:: skirl_core_layout.png

   skirl_core as drawn by layout/skirl_core.tcl.
