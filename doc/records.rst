Records
=======

These runs are too long for CI or answer a question of the design review once. Each is a make target, and each table names its command. Unless a table says otherwise, the four core blocks are extracted (capacitance only) and the IF stage and bias are schematic, with the wire loads of the floorplan. Figures are as printed, rounded.

Image rejection redesign
------------------------

The core was resized for more image rejection: 8 um switches, bleeders of 0.65 mA behind 40 um cascodes, a 4 nH notch coil with the pole, end and bank capacitors and the bank switches doubled, sinks at twice the length, and an IF load of about 870 ohm. The targets below go beyond the specification. Both columns are extracted. The first design's figures come from the records of that design and its ``signoff run``, except the band edges and the quad current, which come from the bandedge and quadcurrent benches run on that design's commit.

.. list-table::
   :header-rows: 1
   :widths: 30 16 22 22 10

   * - Target
     - Command
     - First design
     - Redesign
     - Met
   * - Image rejection at 400 MHz, at least 20 dB at every corner
     - ``make codesweep``
     - 16.2 (tt), 14.9 (ss_cold), 15.9 (ss_hot), 15.9 (ff_cold) dB
     - 22.8 (tt), 20.9 (ss_cold), 21.3 (ss_hot), 22.8 (ff_cold) dB
     - yes
   * - Image rejection over 300 to 500 MHz, at least 15 dB, transistors at the band edges
     - ``make bandedge``
     - 13.8, 11.9, 13.0, 13.2 dB
     - 19.2, 17.8, 18.2, 19.2 dB
     - yes
   * - Same, model over the band at the trimmed code
     - ``make modelrecords``
     - 11.8 dB at worst (ss_cold)
     - 19.4, 18.0, 18.3, 18.6 dB
     - yes
   * - Gain 17 to 20 dB
     - ``signoff run signoff/murmix.toml``
     - 17.4 to 19.5 dB
     - 15.2 (tt), 14.3 (ss_cold), 12.4 (ss_hot), 16.9 (ff_cold) dB
     - no
   * - S11 at most -10 dB at every corner and code
     - ``signoff run signoff/murmix.toml`` (s11 prints every code)
     - -11.0 dB at worst (ff_cold)
     - -8.8 dB at worst (ff_cold, code 0); at most -12.8 dB at the trimmed code
     - no
   * - IF bandwidth at least 550 MHz at ss_hot
     - ``signoff run signoff/murmix.toml``
     - 676 MHz
     - 552 MHz
     - yes
   * - LO feedthrough at least 33 dB, worst of 30 samples
     - ``signoff run signoff/murmix.toml``
     - 35.3 dB
     - 32.2 dB (35.6 dB worst of 300 on the schematic, ``make mismatch``)
     - no
   * - Noise estimate at most 11 dB
     - ``signoff run signoff/murmix.toml``
     - 8.6 to 10.0 dB
     - 11.5 (ff_cold) to 14.1 (ss_hot) dB, 12.1 dB at tt
     - no
   * - Power at most 7 mW at tt
     - ``signoff run signoff/murmix.toml``
     - 6.64 mW
     - 6.58 mW
     - yes
   * - IIP3 no lower than -10.7 dBm at tt
     - ``make linearity``
     - -10.7 dBm
     - -9.5 dBm
     - yes
   * - Quad DC current at least 1.5 times the RF peak, every corner and crossing
     - row quad_current, ``make crossings``
     - 2.36 to 2.69
     - 1.59 (ff_cold) to 1.87 (ff_hot_low)
     - yes

The missed targets trade against image rejection through the notch coil's Q of 8 (design notes, image rejection redesign). Other records of the redesign, extracted unless marked:

- Code sweep: the trimmed code is the best code at every corner (3, 2, 2 and 5), with image rejection by code at tt of 18.7, 20.6, 22.1, 22.8, 22.7, 21.9, 20.9 and 19.7 dB; the AC zeros at tt run from 1396 to 1117 MHz, and the trim target is 1.24 GHz.
- Crossings (``make crossings``): gain 13.9 to 16.3 dB, image rejection 20.7 to 24.0 dB, S11 at the trimmed code -10.1 dB at worst (ff_hot_low), IF bandwidth 572 to 832 MHz, common-mode kick decay 39.6 dB at worst, quad current ratio 1.64 at worst; every row holds.
- Mismatch (``make mismatch``): LO line 35.6 to 92.1 dB below the IF over 300 samples on the schematic (sigma 8.9 dB), DC offset up to 28.2 mV; over 30 extracted conversion samples image rejection 22.62 to 22.87 dB and gain 15.15 to 15.27 dB.
- LO level (``make lolevel``): at -3, 0 and +3 dBm gain 15.1, 15.2, 14.7 dB and rejection 21.9, 22.8, 23.5 dB at tt; gain 14.6, 14.3, 12.3 dB and rejection 20.2, 20.9, 20.9 dB at ss_cold.
- Source-node currents (``make lowave``, schematic): the quad's mean over the pair's RF peak is 1.53, 1.49, 1.58 and 1.21 at tt, ss_cold, ss_hot and ff_cold, and one quad side falls to 4 uA at the LO crossings at ff_cold. The schematic's input is not matched for the drawn transconductor, so it passes 20 to 30 % more RF current than the extracted circuit, on which the quad_current row is judged.
- Headroom (``make headroom``, schematic): the bleeders keep 107, 165, 320 and 506 mV beyond saturation at ss_cold, ss_hot, tt and ff_cold, the cascodes at least 0.42 V, the pair at least 0.15 V, the sinks at least 40 mV (ff_cold) and the switches at balance at least 0.44 V.
- IF capacitor 30 % larger (``make ifcap30``): 488 MHz at ss_hot, which misses the 500 MHz row. The drawn design keeps 552 MHz, so its margin no longer covers a 30 % capacitor error. The target fails, as a recorded miss.
- Current share (``make share``, schematic): the quad takes about -10 dB of the pair's RF current and -29 to -31 dB of its image current at the trimmed code, against -3.2 and -15 to -16 dB in the first design.
- Linearity (``make linearity``): IIP3 -9.5 dBm and P1dB -18.0 dBm at tt, P1dB -18.4 dBm at ff_cold. The two-tone run at ff_cold was refused by its reader, because the 200 MHz product moved by 0.149 dB between the two periods read at -40 dBm, so no IIP3 is given there.
- Model (``make modelrecords``): image rejection of every code within 0.57 dB of the transistor sweep at every corner (0.26 dB at tt), the same best code, and gain within 0.28 dB.

The sections below hold the first design's tables, kept for the comparison above. They were not rewritten with the redesign's figures, which are the ones given in this section.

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

Linearity
---------

``make linearity``, extracted: the twotone and compression benches at tt (``signoff sim signoff/murmix.toml twotone --corner tt``, and the same for compression). The trim picked code 3 in both runs. Input levels are the available power per tone from the 100 ohm differential source, read from each run's source table.

The two-tone bench drives equal tones at 2.0 and 2.2 GHz, so the IF lines fall at 400 and 600 MHz and the third-order products at 200 MHz (from 1.8 GHz) and 800 MHz (from 2.4 GHz). The intercept of the lower product is IIP3 = P_in + (P_400 - P_200)/2, with the output lines in dB. The upper one uses the 600 and 800 MHz lines in the same way. The recorded IIP3 is the mean over the two lowest levels, and the run is refused unless the 200 MHz product rises 3 dB per dB there, within 0.3 dB per dB. Every line that the recorded figure uses moved less than 0.02 dB between the two periods read.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 14 14

   * - Per tone (dBm)
     - 400 MHz (dBV)
     - 600 MHz (dBV)
     - 200 MHz (dBV)
     - 800 MHz (dBV)
     - IIP3, 200 MHz (dBm)
     - IIP3, 800 MHz (dBm)
   * - -40.0
     - -28.35
     - -31.48
     - -86.96
     - -90.18
     - -10.70
     - -10.65
   * - -35.0
     - -23.42
     - -26.56
     - -71.96
     - -77.33
     - -10.74
     - -9.61
   * - -30.0
     - -18.61
     - -21.77
     - -56.92
     - -63.20
     - -10.85
     - -9.29
   * - -25.0
     - -14.20
     - -17.42
     - -41.94
     - -49.20
     - -11.13
     - -9.11

IIP3 is -10.7 dBm (``iip3_dbm``), and the 200 MHz product rises 3.00 dB per dB between the two lowest levels. The 800 MHz product gives -10.1 dBm but rises only 2.57 dB per dB there and moves 0.35 dB between the two periods at -40 dBm, so that figure is printed and not checked. An even-order product (2 x 2.0 GHz against 2 x LO) also lands on 800 MHz and is a likely cause, which was not confirmed.

The compression bench sweeps the 2.0 GHz tone alone. Its 400 MHz line moved at most 0.05 dB between the two periods read.

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Input (dBm)
     - Gain (dB)
   * - -30
     - 18.54
   * - -20
     - 17.52
   * - -15
     - 15.64
   * - -12
     - 13.59
   * - -9
     - 11.07
   * - -6
     - 8.08
   * - -3
     - 4.38
   * - 0
     - 0.63

The small-signal gain (``gain_small_db``) is the gain at -30 dBm, 18.54 dB. The 1 dB compression point (``p1db_dbm``) is -20.2 dBm, interpolated linearly in dB between the two levels around it. The gain at -20 dBm is already 1.02 dB down, and the gain falls faster as the level rises, so the true point lies between -20.2 and -20.0 dBm. A finer sweep between -30 and -20 dBm was not run.

Model against the transistors
-----------------------------

``make modelrecords`` runs the model bench at every corner with its long records (``signoff sim signoff/murmix.toml modelrecords --corner tt,ss_cold,ss_hot,ff_cold``). Each corner makes its own block runs on the extracted core, writes murmix_params.svh and runs the model in Icarus. The CSV files behind the plots are written to build/records. ``make linearity modelrecords s11curve plots`` was also run on a clean clone after its CI run, and rewrote model/linearity.txt, the CSV files and the plots byte for byte. The transistor figures beside them are those of the code sweep above (``make codesweep``) and of ``signoff run signoff/murmix.toml``.

Image rejection at 400 MHz at every code, model above and transistors below:

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 8 8 8 8 8 8 10

   * - Corner
     - code 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - largest gap
   * - tt, model
     - 13.55
     - 14.99
     - 15.91
     - 16.06
     - 15.70
     - 14.84
     - 13.93
     - 12.95
     - 0.41
   * - tt, transistors
     - 13.47
     - 14.97
     - 16.04
     - 16.22
     - 16.04
     - 15.23
     - 14.34
     - 13.14
     -
   * - ss_cold, model
     - 14.26
     - 14.95
     - 14.76
     - 13.88
     - 12.91
     - 11.79
     - 10.82
     - 9.90
     - 0.27
   * - ss_cold, transistors
     - 14.08
     - 14.91
     - 14.86
     - 14.05
     - 13.18
     - 12.06
     - 11.09
     - 10.07
     -
   * - ss_hot, model
     - 15.20
     - 15.93
     - 15.75
     - 14.84
     - 13.83
     - 12.66
     - 11.66
     - 10.70
     - 0.21
   * - ss_hot, transistors
     - 15.03
     - 15.87
     - 15.78
     - 14.93
     - 13.98
     - 12.85
     - 11.87
     - 10.88
     -
   * - ff_cold, model
     - 11.08
     - 12.58
     - 13.89
     - 14.80
     - 15.33
     - 15.22
     - 14.79
     - 14.08
     - 0.81
   * - ff_cold, transistors
     - 11.30
     - 12.65
     - 14.17
     - 15.01
     - 15.98
     - 15.92
     - 15.60
     - 14.31
     -

The model agrees within 1 dB at every code and corner, and within 0.41 dB at tt. Its best code is the transistors' best code at every corner.

Conversion gain at 400 MHz with the trimmed code, -30 dBm:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Code
     - Model (dB)
     - Transistors (dB)
   * - tt
     - 3
     - 18.46
     - 18.54
   * - ss_cold
     - 2
     - 18.63
     - 18.70
   * - ss_hot
     - 1
     - 17.29
     - 17.36
   * - ff_cold
     - 5
     - 19.40
     - 19.54

Image rejection across the IF band, RF from 1.9 to 2.1 GHz with the LO at 1.6 GHz, at the trimmed code:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - 300 MHz
     - 350 MHz
     - 400 MHz
     - 450 MHz
     - 500 MHz
   * - tt (code 3)
     - 13.58
     - 15.21
     - 16.06
     - 15.69
     - 14.35
   * - ss_cold (code 2)
     - 11.76
     - 13.54
     - 14.76
     - 14.82
     - 13.73
   * - ss_hot (code 1)
     - 14.04
     - 15.58
     - 15.93
     - 14.96
     - 13.30
   * - ff_cold (code 5)
     - 12.69
     - 14.21
     - 15.22
     - 15.29
     - 14.34

Every code at every IF point is in build/records/model_CORNER_image_rejection.csv, and the plot of tt is in the datasheet.

The model's notch table, from the notch network's own AC run (zero in MHz, with its Q at tt):

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 8 8 8 8 8 8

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
     - 1391.7
     - 1340.2
     - 1295.7
     - 1254.3
     - 1218.1
     - 1183.5
     - 1152.7
     - 1123.5
   * - Q at tt
     - 5.59
     - 5.28
     - 5.04
     - 4.82
     - 4.65
     - 4.48
     - 4.34
     - 4.20
   * - ss_cold
     - 1318.0
     - 1269.4
     - 1227.6
     - 1188.4
     - 1154.7
     - 1121.9
     - 1093.0
     - 1065.3
   * - ss_hot
     - 1317.0
     - 1268.6
     - 1226.9
     - 1187.9
     - 1154.3
     - 1121.9
     - 1093.1
     - 1065.5
   * - ff_cold
     - 1475.4
     - 1420.6
     - 1372.8
     - 1328.7
     - 1289.6
     - 1252.8
     - 1220.0
     - 1189.0

These zeros lie above those of the trim's AC run, which sees the whole source node. With the end-capacitor slip of tests/faults/end_capacitor.patch applied to a copy, ``make layout`` and ``signoff sim signoff/murmix.toml model --corner tt`` give the table 1866.7, 1701.0, 1589.0, 1499.2, 1429.4, 1367.2, 1315.6 and 1268.8 MHz from code 0 to 7, and the trim picks code 7 with its zero at 1242.7 MHz. Row model_notch_bottom (at most 1193 MHz at code 7) catches it, as the entry fault_end_capacitor_model of ``signoff run signoff/murmix.toml``.

Model linearity at tt, with the IF limit taken from the two-tone record above (model/linearity.txt, written by ``make linearity``):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Model
     - Transistors
   * - 400 MHz line at -40 dBm a tone
     - -28.41 dBV
     - -28.35 dBV
   * - 200 MHz product at -40 dBm a tone
     - -86.71 dBV
     - -86.96 dBV
   * - IIP3, 200 MHz product
     - -10.82 dBm
     - -10.72 dBm
   * - Gain at -20 dBm
     - 17.29 dB
     - 17.52 dB
   * - Gain at -9 dBm
     - 10.85 dB
     - 11.07 dB
   * - Gain at 0 dBm
     - 2.23 dB
     - 0.63 dB
   * - P1dB
     - -21.46 dBm
     - -20.17 dBm

The ratio of the two third-order products places the transistors' third-order term at the IF output. The 200 MHz and 800 MHz products differ by 3.2 dB at -40 dBm, as the 400 and 600 MHz lines do (3.1 dB). A term at the gate would have put about 7.6 dB between them, because from the gate the chain converts 1.8 GHz to 200 MHz with 7.4 dB more gain than 2.4 GHz to 800 MHz (the model's chain at tt). The model therefore limits at the IF output. Its compression follows the transistors' within 0.4 dB up to -6 dBm. The 1.3 dB gap in P1dB comes from the interpolation between -30 and -20 dBm, where both curves are about 1 dB down at -20 dBm. At the other corners the model keeps the tt limit, so its intercept there (-9.4 dBm at ss_hot to -12.1 dBm at ff_cold) is not taken from a transistor run.
