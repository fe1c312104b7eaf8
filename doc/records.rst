Records
=======

These runs are too long for CI or answer a question of the design review once. Each is a make target, and each table names its command. Unless a table says otherwise, the four core blocks are extracted (capacitance only) and the IF stage and bias are schematic, with the wire loads of the floorplan. Figures are as printed, rounded.

Notch code sweep
----------------

Image rejection by transient at every code, with the code that the trim picks from its short AC run (target 1.23 GHz). ``make codesweep``, extracted.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 8 8 8 8 8 8 8 8

   * - Corner
     - code 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - best
     - trimmed
   * - tt
     - 13.47
     - 14.97
     - 16.04
     - 16.22
     - 16.04
     - 15.23
     - 14.34
     - 13.14
     - 3
     - 3 (0.00 dB less)
   * - ss_cold
     - 14.08
     - 14.91
     - 14.86
     - 14.05
     - 13.18
     - 12.06
     - 11.09
     - 10.07
     - 1
     - 2 (0.05 dB less)
   * - ss_hot
     - 15.03
     - 15.87
     - 15.78
     - 14.93
     - 13.98
     - 12.85
     - 11.87
     - 10.88
     - 1
     - 1 (0.00 dB less)
   * - ff_cold
     - 11.30
     - 12.65
     - 14.17
     - 15.01
     - 15.98
     - 15.92
     - 15.60
     - 14.31
     - 4
     - 5 (0.07 dB less)

The AC zeros of the codes, in MHz, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 10 9 9 9 9 9 9 9 9

   * - Corner
     - code 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 1374
     - 1323
     - 1278
     - 1237
     - 1201
     - 1167
     - 1136
     - 1107
   * - ss_cold
     - 1301
     - 1252
     - 1210
     - 1171
     - 1138
     - 1105
     - 1076
     - 1048
   * - ss_hot
     - 1298
     - 1250
     - 1208
     - 1169
     - 1136
     - 1103
     - 1074
     - 1046
   * - ff_cold
     - 1460
     - 1405
     - 1358
     - 1314
     - 1276
     - 1239
     - 1206
     - 1175

Crossings
---------

The shortest benches at corners that cross the specification's ranges, from ``signoff/records/crossings.toml`` (``make crossings``, extracted). ss_cold is ss at 1.62 V and -20 C with passives high; ff_hot_low is ff at 1.62 V and 85 C with passives low; ss_passives_low is ss at 1.62 V and 85 C with passives low; ff_passives_high is ff at 1.98 V and -20 C with passives high.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - Code (trimmed)
     - 2
     - 5
     - 5
     - 2
   * - Conversion gain (dB)
     - 18.7
     - 16.1
     - 17.3
     - 19.8
   * - Image rejection (dB)
     - 14.9
     - 17.2
     - 17.6
     - 14.2
   * - Spur margin (dB)
     - 55.7
     - 51.6
     - 51.3
     - 53.4
   * - Power (mW)
     - 5.78
     - 5.91
     - 5.70
     - 7.50
   * - S11 at the trimmed code (dB)
     - -14.3
     - -10.7
     - -11.1
     - -14.6
   * - IF -3 dB bandwidth (MHz)
     - 767
     - 1078
     - not measured
     - 800
   * - Common-mode kick decay (dB)
     - 54.0
     - 47.3
     - 49.2
     - 54.5

Every row holds at every crossing with more than 1 dB of margin. At ss_passives_low the IF bandwidth was not measured: the gain rises from 200 to 400 MHz (17.00, 17.30, 16.38 and 15.31 dB at 200, 400, 600 and 800 MHz), and the fit refuses a response that rises. All four gains lie within 2 dB of the largest, so the -3 dB point lies above 800 MHz there. The IF bandwidth row itself is judged at ss_hot only.

Mismatch
--------

``make mismatch``: 300 samples of the LO feedthrough bench at tt on the schematic, which the specification names for that row, and 30 samples of the conversion bench at tt, extracted, with the code picked in each sample.

.. list-table::
   :header-rows: 1
   :widths: 34 20 12 12 12

   * - Figure
     - Run
     - Worst
     - Mean
     - Sigma
   * - LO line below the IF line (dB)
     - loleak, 300 samples, schematic
     - 34.5
     - 49.9
     - 8.9
   * - LO line below the IF line (dB)
     - loleak, 30 samples, extracted, from ``signoff run signoff/murmix.toml``
     - 35.3
     - 45.5
     - 5.6
   * - DC offset of the differential IF output (mV)
     - loleak, 30 samples, extracted
     - 16.3
     - 7.1
     - 4.7
   * - DC offset of the differential IF output (mV)
     - loleak, 300 samples, schematic
     - 19.7
     -
     - 3.4
   * - Image rejection after code selection (dB)
     - conversion, 30 samples, extracted
     - 16.0
     -
     - 0.07

The means come from the values that signoff keeps for the row. For the offsets of the 300 samples and for the conversion run the command prints only the range and sigma, so no mean is given. The trim picked code 3 in all 30 conversion samples. The LO figure's distribution has a long upper tail, so its sigma says little about the worst sample, which lies 1.7 sigma below the mean.

LO level
--------

``make lolevel``, extracted: the conversion bench with the LO at -3, 0 and +3 dBm.

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 16 14

   * - Corner and LO
     - Gain (dB)
     - Image rejection (dB)
     - Spur margin (dB)
     - Power (mW)
   * - tt, -3 dBm
     - 18.4
     - 15.7
     - 54.7
     - 6.45
   * - tt, 0 dBm
     - 18.5
     - 16.2
     - 54.7
     - 6.64
   * - tt, +3 dBm
     - 18.1
     - 16.8
     - 50.2
     - 6.54
   * - ss_cold, -3 dBm
     - 19.0
     - 14.5
     - 54.8
     - 5.70
   * - ss_cold, 0 dBm
     - 18.7
     - 14.9
     - 55.7
     - 5.78
   * - ss_cold, +3 dBm
     - 16.6
     - 15.3
     - 50.1
     - 5.68

Source-node currents
--------------------

``make lowave``, schematic (the bench probes schematic devices): the pair's drain current, the current of one side of the quad (two switches) and v(x_p) over the last LO period, and the 2.0 GHz line of the pair current against the quad's mean current.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 14 14 14 14

   * - Corner
     - Pair current (mA)
     - Quad side, least (mA)
     - Quad side, mean (mA)
     - v(x_p) (V)
     - Pair, 2.0 GHz line (mA)
     - Quad mean over RF peak
   * - tt
     - 0.46 to 2.00
     - 0.0057
     - 0.78
     - 0.60 to 0.75
     - 0.36
     - 2.24
   * - ff_cold
     - 0.40 to 2.21
     - 0.0008
     - 0.74
     - 0.57 to 0.73
     - 0.41
     - 1.93

At ff_cold the quad's current on one side falls to about 1 uA at the LO crossings, while the source node moves by 0.17 V over the period. The quad's mean current is 1.9 times the peak of the RF current, above the 1.5 that the plan asks for, and conversion, gain and image rejection hold at ff_cold, so no change was made.

IF capacitor 30 % larger
------------------------

``make ifcap30``: the ifband row at ss_hot on a copy whose IF low-pass capacitor ahead of the followers is 30 % larger (tests/cases/if_capacitor_30.patch), extracted.

The gains at 200, 400, 600 and 800 MHz read 17.67, 17.01, 14.88 and 13.42 dB, and the fit gives 604 MHz against 676 MHz for the circuit as drawn. The row still holds: the circuit keeps more margin than a 30 % capacitor error takes. The planted fault with the capacitor four times too large reads about 300 MHz and is caught.

Current share
-------------

``make share``, schematic (the bench probes a schematic device): the quad's share of the pair's signal current in dB, with the quad held in one state.

.. list-table::
   :header-rows: 1
   :widths: 10 11 11 11 11 11 11 11 11

   * - Corner
     - code 0
     - code 1
     - code 2
     - code 3
     - code 4
     - code 5
     - code 6
     - code 7
   * - tt
     - -3.3 / -10.6
     - -3.3 / -12.2
     - -3.2 / -13.8
     - -3.2 / -15.1
     - -3.2 / -16.1
     - -3.2 / -16.6
     - -3.2 / -16.6
     - -3.2 / -16.2
   * - ss_cold
     - -3.1 / -12.3
     - -3.1 / -14.0
     - -3.1 / -15.2
     - -3.1 / -15.9
     - -3.1 / -15.9
     - -3.2 / -15.4
     - -3.2 / -14.8
     - -3.3 / -14.1

Each cell gives the share at 2.0 GHz, then at 1.2 GHz. At the trimmed code (4 at tt, 2 at ss_cold on the schematic) the quad takes about -3.2 dB of the RF current and -15 to -16 dB of the image current.
