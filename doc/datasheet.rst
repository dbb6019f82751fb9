SKIRL 2.4 GHz differential low-noise amplifier
===============================================

SKIRL is a differential low-noise amplifier hard macro for the 2.40 to 2.48 GHz band of an IEEE 802.15.4 receiver, built on IHP SG13G2 from sg13_lv devices at 1.2 V. Its input is a common-gate pair whose gates are cross-coupled to the opposite sources through capacitors, so the gate-source swing of each device is 1.7 to 1.9 times its source swing (1.73 in the whole macro from the gain bench, 1.87 with the drains held in the model's core bench, typ, extracted core, whole run below). A series coil La at each source node resonates the node's capacitance and sets the 100 ohm differential match. The drains drive a parallel LC tank to vdd, and a source-follower pair drives the mixer's gate capacitance. A replica mirror sets the pair current from an external 20 uA reference, and a 4-bit binary code scales it, so the gain of each part can be trimmed to 14 dB at production test.

The core (the pair, R1, the cross-coupling capacitors, the gate feeds and the whole bias) is drawn and extracted. The coils, the tank and the buffer are schematic blocks with the kit's resistors and capacitors, and lumped coils of Q 10.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - RF input, 100 ohm differential. The pins carry the source-node DC level, so the source must be AC-coupled.
   * - outp, outn
     - output
     - Buffered RF output, each pin driving one 150 fF mixer gate.
   * - iref
     - input
     - 20 uA reference current sunk into the pin, which sits at one diode voltage.
   * - trim3 to trim0
     - input
     - Static binary gain trim code from the receiver's trim register, trim3 the most significant bit, at vdd or vss levels.
   * - vdd, vss
     - supply
     - Supply and ground.

The DC levels at typ in the whole run below are 0.178 V at the source nodes on code 6 (the model's core bench, extracted core) and 0.606 V at the outputs (the buffer bench, schematic).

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

The figures come from the whole ``signoff run signoff/skirl.toml`` of the circuits in this commit, made on 2026-12-24 with ``make layout`` run before it, whose verdict was SIGNOFF PASS. The source column names where each figure comes from: "schematic, skirl_core extracted" is a transistor simulation of the whole macro with the core from its extraction (capacitance only) and the other blocks as schematics, and "model" is the Python model on block benches of the same netlists. Rows whose name is not a row of the specification are the project's own checks, and stretch rows gate nothing. The table was made from that run's values by ``python3 -m skirl.results --rst``.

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
     - 14.15
     - 13.72
     - 13.91
     - 14.08
     - schematic, skirl_core extracted
   * - s11
     - ≤ -8
     - dB
     - -20.73
     - -26.07
     - -16.59
     - -14.03
     - schematic, skirl_core extracted
   * - nf
     - ≤ 6.5
     - dB
     -
     - 5.603
     -
     -
     - schematic, skirl_core extracted
   * - iip3
     - ≥ -16
     - dBm
     - 2.834
     - 2.708
     - 2.85
     - 3.02
     - schematic, skirl_core extracted
   * - iip3_typ
     - ≥ -12 (stretch)
     - dBm
     - 2.834
     -
     -
     -
     - schematic, skirl_core extracted
   * - mu
     - ≥ 1
     -
     - 2.18
     - 2.105
     - 2.458
     - 2.281
     - schematic, skirl_core extracted
   * - trimmed_gain
     - ≥ 13 and ≤ 15
     - dB
     - 14.1 to 14.33
     - 13.52 to 13.77
     - 13.69 to 14.01
     - 14.03 to 14.16
     - schematic, skirl_core extracted
   * - untrimmed_gain
     - none (stretch)
     - dB
     - 14.32 to 14.63
     - 13.54 to 13.83
     - 13.71 to 14.09
     - 13.77 to 14.1
     - schematic, skirl_core extracted
   * - power
     - ≤ 6
     - mW
     - 4.392
     -
     -
     -
     - schematic, skirl_core extracted
   * - function_typ
     - ≥ 12
     - dB
     - 14.13
     -
     -
     -
     - schematic, skirl_core extracted
   * - function
     - ≥ 12
     - dB
     - 14.13
     - 13.66
     - 13.87
     - 14.1
     - schematic, skirl_core extracted
   * - model_gain
     - ≤ 0.5
     - dB
     - 0.009849
     - 0.01119
     - 0.008801
     - 0.009783
     - model, blocks schematic, skirl_core extracted
   * - p1db
     - ≥ -26 (stretch)
     - dBm
     - -7.121
     - -7.764
     - -6.905
     - -6.497
     - model, blocks schematic, skirl_core extracted
   * - vb_margin
     - ≥ 0.2
     - V
     - 0.4231
     - 0.2047
     - 0.2976
     - 0.6444
     - schematic, skirl_core extracted
   * - mu_cm
     - ≥ 1
     -
     - 2.22
     - 2.139
     - 2.513
     - 2.332
     - schematic, skirl_core extracted
   * - buffer_gain
     - ≥ -2.6
     - dB
     - -1.711
     - -1.798
     - -1.509
     - -1.559
     - schematic
   * - poly_noise
     - ≥ 1
     -
     - 1
     - 1
     -
     -
     - schematic, skirl_core extracted
   * - code_gain
     - none (stretch)
     -
     - 6
     - 8
     - 8
     - 9
     - schematic, skirl_core extracted
   * - code_sparam
     - none (stretch)
     -
     - 6
     - 8
     - 8
     - 9
     - schematic, skirl_core extracted
   * - code_noise
     - none (stretch)
     -
     - 6
     - 8
     - 8
     - 9
     - schematic, skirl_core extracted
   * - code_twotone
     - none (stretch)
     -
     - 6
     - 8
     - 8
     - 9
     - schematic, skirl_core extracted
   * - code_tone
     - none (stretch)
     -
     - 6
     - 8
     - 8
     - 9
     - schematic, skirl_core extracted
   * - cm_decay
     - ≤ 1
     - mV
     - 0.0518
     - 0.04717
     - 0.04547
     - 0.04394
     - schematic, skirl_core extracted
   * - trim_step
     - ≥ 0.05
     - dB
     - 0.1129
     - 0.1143
     - 0.1148
     - 0.1049
     - model, blocks schematic, skirl_core extracted

Supply current against trim code
--------------------------------

The supply current includes the reference current and is taken at each corner's own supply and temperature (``make current``, runs/supply_current.md, extracted core). At the typical trimmed code 6 it is 3.66 mA, or 4.39 mW.

.. list-table::
   :header-rows: 1

   * - code
     - typ (mA)
     - slow_hot (mA)
     - slow_cold (mA)
     - fast_cold (mA)
   * - 0
     - 3.159
     - 2.895
     - 2.899
     - 3.439
   * - 1
     - 3.245
     - 2.977
     - 2.973
     - 3.528
   * - 2
     - 3.329
     - 3.056
     - 3.045
     - 3.616
   * - 3
     - 3.413
     - 3.136
     - 3.117
     - 3.703
   * - 4
     - 3.496
     - 3.215
     - 3.189
     - 3.789
   * - 5
     - 3.579
     - 3.294
     - 3.260
     - 3.875
   * - 6
     - 3.661
     - 3.370
     - 3.330
     - 3.960
   * - 7
     - 3.743
     - 3.448
     - 3.401
     - 4.045
   * - 8
     - 3.824
     - 3.524
     - 3.471
     - 4.130
   * - 9
     - 3.905
     - 3.600
     - 3.541
     - 4.214
   * - 10
     - 3.984
     - 3.673
     - 3.609
     - 4.297
   * - 11
     - 4.064
     - 3.747
     - 3.677
     - 4.380
   * - 12
     - 4.143
     - 3.819
     - 3.744
     - 4.462
   * - 13
     - 4.222
     - 3.890
     - 3.812
     - 4.544
   * - 14
     - 4.300
     - 3.958
     - 3.878
     - 4.626
   * - 15
     - 4.378
     - 4.026
     - 3.945
     - 4.707

Typical curves
--------------

Each curve is drawn by ``make plots`` (doc/plots.py) from a record under runs/, named in its caption.

.. figure:: gain_s11.png

   Gain and differential S11 against frequency at typ, trimmed code, extracted core (``make curves``).

.. figure:: noise_figure.png

   Noise figure against frequency at typ and slow_hot, trimmed code, extracted core (``make curves``).

.. figure:: gain_code.png

   Gain against trim code at typ, slow_hot and fast_cold, without mismatch, extracted core (``make sweep``). The circled code is the one that the trim chooses.

.. figure:: trimmed_gain.png

   Gain at code 8 and after trim, 20 mismatch draws at each corner, extracted core (``make trimmed``).

.. figure:: twotone.png

   Two tones of -30 dBm at 2.44 and 2.45 GHz at typ, the output spectrum and the extrapolated intercept, extracted core (``make twotone-extracted``).

.. figure:: model_conditions.png

   Gain and noise figure against supply and temperature at typ with the code held, from the model, with the transistor gain of the same runs marked (``make model-sweep``).

Trim procedure
--------------

The gain is trimmed once, at production test, and the code is stored in the receiver's trim register. The tester proceeds as follows:

1. Hold the part at 27 C and apply 1.20 V, the 20 uA reference and code 8 (trim3 high, trim2 to trim0 low).
2. Drive inp and inn from a 100 ohm differential source at 2.44 GHz with each output loaded by its mixer gate, and measure the differential voltage gain from the input pins to the output pins (G8, in dB).
3. For each code c from 0 to 15, predict the gain as G8 + D(c), with D(c) from the table below.
4. Choose the code whose predicted gain is nearest 14.2 dB, the lowest code on a tie.
5. Store that code. The part runs at it at every supply and temperature.

The aim lies 0.2 dB above 14 dB because the gain with the code held falls from the tester's conditions by up to 0.53 dB at slow_hot (runs/code_sweep.md). The offsets D(c) are the model's gain against code at typical, 27 C and 1.20 V, relative to code 8, and are generated into ``benches/trim.inc`` by ``make table``. The same file is read by every bench and by ``skirl/trim.py``.

.. list-table::
   :header-rows: 1

   * - code c
     - D(c) (dB)
   * - 0
     - -1.713
   * - 1
     - -1.438
   * - 2
     - -1.188
   * - 3
     - -0.955
   * - 4
     - -0.736
   * - 5
     - -0.532
   * - 6
     - -0.345
   * - 7
     - -0.170
   * - 8
     - 0.000
   * - 9
     - 0.157
   * - 10
     - 0.304
   * - 11
     - 0.444
   * - 12
     - 0.575
   * - 13
     - 0.700
   * - 14
     - 0.821
   * - 15
     - 0.934

Model
-----

``skirl/model.py`` is a model of the macro for gain, noise figure, S11, IIP3 and input compression against trim code, supply and temperature. The model bench of the sign-off runs its block benches at each corner and joins them with the design equations:

- The core is measured as a two-port between its source and drain nodes, with both held, at every code. Its admittances hold R1, the pair with the gate boost of the cross-coupling, and the core's own capacitances. The same bench gives the pair current, the gate swing over the source swing, and the short-circuit noise currents of both nodes.
- The tank and La are driven alone, and the buffer with its 150 fF loads is driven at its inputs, which gives its gain, its input admittance and its output noise.
- The port-to-source step-up is 1 / (1 + Z_La Y_in), where Y_in is the core's source admittance with the drain load fed back through Y12. The drain step-up is -Y21 / (Y22 + Y_tank + Y_buffer), and the gain is their product times the buffer's gain.
- The noise figure counts each source as one line (source, La, pair, R1, tank, buffer) through the nodal equations of the source and drain nodes, with the source resistor at 290 K.
- The input compression and intercept come from a large-signal bench of the core on its tank and buffer, driven at the source nodes at 2.44 GHz from 5 to 400 mV. The pair's compressed current is fed back at the source node, so the node's own voltage rises as the pair compresses.

The same bench simulates the whole macro at the trimmed code, and the row model_gain holds the difference to 0.5 dB at every corner. The figures of the model at each corner, from the same whole run, are listed below (``python3 -m skirl.results --model``).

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
     - 14.15
     - 13.72
     - 13.91
     - 14.08
   * - gain, model
     - dB
     - 14.16
     - 13.73
     - 13.92
     - 14.09
   * - difference
     - dB
     - 0.010
     - 0.011
     - 0.009
     - 0.010
   * - trim code
     -
     - 6
     - 8
     - 8
     - 9
   * - source step-up
     - dB
     - 0.02
     - 0.32
     - -0.20
     - -0.73
   * - gate boost
     -
     - 1.87
     - 1.88
     - 1.87
     - 1.84
   * - pair current
     - mA
     - 0.816
     - 0.838
     - 0.757
     - 0.978
   * - pair gm
     - mS
     - 9.71
     - 8.89
     - 10.47
     - 12.42
   * - node resistance
     - ohm
     - 50.2
     - 54.9
     - 44.1
     - 39.1
   * - drain step-up
     - dB
     - 15.85
     - 15.21
     - 15.63
     - 16.38
   * - tank impedance
     - ohm
     - 375
     - 467
     - 390
     - 285
   * - buffer
     - dB
     - -1.71
     - -1.80
     - -1.51
     - -1.56
   * - S11
     - dB
     - -21.2
     - -26.8
     - -16.7
     - -14.1
   * - NF
     - dB
     - 5.10
     - 5.42
     - 4.40
     - 4.59
   * - P1dB
     - dBm
     - -7.1
     - -7.8
     - -6.9
     - -6.5
   * - IIP3
     - dBm
     - 11.5
     - 7.7
     - 9.7
     - 10.7
   * - least code step
     - dB
     - 0.113
     - 0.114
     - 0.115
     - 0.105
   * - noise share, source
     - %
     - 30.9
     - 28.7
     - 36.3
     - 34.8
   * - noise share, pair
     - %
     - 22.7
     - 23.7
     - 19.2
     - 19.0
   * - noise share, tank
     - %
     - 23.6
     - 23.2
     - 21.0
     - 21.7
   * - noise share, buffer
     - %
     - 11.7
     - 14.8
     - 12.4
     - 11.0
   * - noise share, R1
     - %
     - 9.6
     - 8.0
     - 9.7
     - 12.2
   * - noise share, La
     - %
     - 1.5
     - 1.6
     - 1.3
     - 1.3

The model against trim code at typ, 27 C and 1.20 V, with its large-signal bench run at every code (``make model-sweep``, runs/model_sweep.md):

.. list-table::
   :header-rows: 1

   * - code
     - gain (dB)
     - NF (dB)
     - P1dB (dBm)
     - IIP3 (dBm)
   * - 0
     - 12.79
     - 5.70
     - -5.6
     - 7.6
   * - 1
     - 13.07
     - 5.58
     - -5.9
     - 8.8
   * - 2
     - 13.32
     - 5.47
     - -6.2
     - 10.5
   * - 3
     - 13.55
     - 5.37
     - -6.4
     - 13.2
   * - 4
     - 13.77
     - 5.27
     - -6.6
     - 19.3
   * - 5
     - 13.97
     - 5.18
     - -6.9
     - 14.7
   * - 6
     - 14.16
     - 5.10
     - -7.1
     - 11.5
   * - 7
     - 14.33
     - 5.03
     - -7.4
     - 9.8
   * - 8
     - 14.50
     - 4.96
     - -7.6
     - 8.6
   * - 9
     - 14.66
     - 4.89
     - -7.8
     - 7.7
   * - 10
     - 14.81
     - 4.83
     - -8.0
     - 7.0
   * - 11
     - 14.95
     - 4.77
     - -8.1
     - 6.5
   * - 12
     - 15.08
     - 4.71
     - -8.3
     - 6.0
   * - 13
     - 15.20
     - 4.66
     - -8.4
     - 5.6
   * - 14
     - 15.32
     - 4.61
     - -8.5
     - 5.2
   * - 15
     - 15.44
     - 4.57
     - -8.6
     - 4.9

The model's noise figure reads 0.1 to 0.2 dB below the transistors (5.43 against 5.60 dB at slow_hot in the whole run, 5.10 against 5.24 dB at typ in runs/curves.md). Its intercept is not a substitute for the two-tone bench. It comes from a single-tone describing gain, so it leaves out the products of the 10 MHz difference tone in the bias and drain networks and the common-mode voltage of the source nodes, and it reads about 9 dB above the two-tone of the whole macro at typ (11.5 dBm against 2.83 dBm, runs/model_sweep.md and runs/twotone_extracted.md). Against code it peaks near code 4 (19.3 dBm), where the third-order term of the single-tone gain passes through zero, which is a further sign that the figure leaves out the main products. The compression point is dominated by the buffer, whose output saturates near 0.55 V per side (large-signal bench of the whole run at typ, code 6).

Planted faults
--------------

The sign-off plants three faults, each a patch in tests/faults/ applied to a copy of the project:

- The cross-coupling capacitors wired to their own side's gate, in the schematic and the layout. The gain falls to about -5 dB and the gain row fails.
- The 4-unit leg of the trim DAC built with two units, in the schematic and the layout. Codes 4 and 12 then carry less current than codes 3 and 11, the model's least gain step between codes falls to about -0.2 dB, and the row trim_step fails. The model still follows the transistors within 0.02 dB, because it reads the faulty core.
- A missing substrate tie in the core's layout, which LVS catches.

Layout
------

The core measures 97.96 x 86.60 um (8483 um2, figure skirl_core.area_um2 of ``signoff run signoff/skirl_core.toml``). Its layout is drawn by ``layout/skirl_core.tcl`` and checked by DRC and LVS in ``signoff/skirl_core.toml``. The picture is drawn by ``make layout-png``.

.. figure:: skirl_core_layout.png

   skirl_core as drawn by layout/skirl_core.tcl.
