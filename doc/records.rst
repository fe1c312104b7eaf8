Records
=======

These runs are too long for CI or answer a question of the design review once. Each is a make target or a bench run by ``signoff sim``, and each table names its command. Unless a table says otherwise, the four core blocks are extracted (capacitance only) and the IF stage and bias are schematic, with the wire loads of the floorplan. Figures are as printed, rounded.

Three designs
-------------

The first design met the specification with 16 dB of image rejection. The image-rejection redesign raised it above 20 dB with narrow switches, cascoded bleeders and a 4 nH notch, and lost noise and gain. This design keeps the rejection and brings the noise estimate back under 12 dB: switches of 20 um at l = 0.3, the LO common mode about 0.08 V lower, an IF load of about 750 ohm whose load node is bootstrapped from the follower in place of a load capacitor, the RC ahead of the followers at a third of its resistance, and a bleed of about 0.62 mA a side. The targets go beyond the specification. The noise figures of all three designs come from the noise bench of this design (``signoff sim signoff/murmix.toml noise --corner C``), run on each design's own commit. The other figures of the first design and the redesign come from their own records and ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 24 14 18 18 18 8

   * - Target
     - Command
     - First design
     - Redesign
     - This design
     - Met
   * - Noise estimate at most 12 dB at every corner (tt, ss_cold, ss_hot, ff_cold)
     - ``signoff run signoff/murmix.toml``
     - 7.0, 6.4, 8.5, 5.8 dB
     - 10.7, 10.6, 13.3, 9.2 dB
     - 9.0, 8.4, 11.3, 7.3 dB
     - yes
   * - LO feedthrough at least 33 dB, worst of 30 samples at tt
     - ``signoff run signoff/murmix.toml``
     - 35.3 dB
     - 32.2 dB
     - 34.8 dB
     - yes
   * - Image rejection at 400 MHz at least 20 dB at every corner
     - ``make codesweep``
     - 16.2, 14.9, 15.9, 15.9 dB
     - 22.8, 20.9, 21.3, 22.8 dB
     - 22.8, 21.0, 21.4, 22.6 dB
     - yes
   * - Gain at least 15 dB at every corner
     - ``signoff run signoff/murmix.toml``
     - 18.5, 18.7, 17.4, 19.5 dB
     - 15.2, 14.3, 12.4, 16.9 dB
     - 17.2, 17.4, 15.1, 18.2 dB
     - yes
   * - Gain spread between tt and ss_hot at most 1.4 dB
     - ``signoff run signoff/murmix.toml``
     - 1.2 dB
     - 2.8 dB
     - 2.1 dB
     - no
   * - S11 at most -10 dB at every corner and code
     - ``signoff run signoff/murmix.toml`` (s11 prints every code)
     - -11.0 dB (ff_cold)
     - -8.8 dB (ff_cold, code 0)
     - -9.4 dB (ff_cold, code 0); at most -13.2 dB at the trimmed code
     - no
   * - IF bandwidth at least 550 MHz at ss_hot
     - ``signoff run signoff/murmix.toml``
     - 676 MHz
     - 552 MHz
     - 725 MHz
     - yes
   * - IF bandwidth at least 500 MHz with the IF low-pass capacitor 30 % larger
     - ``make ifcap30``
     - 604 MHz
     - 488 MHz
     - 654 MHz
     - yes
   * - Image rejection at the band edges at least 15 dB
     - ``make bandedge``
     - 13.8, 11.9, 13.0, 13.2 dB
     - 19.2, 17.8, 18.2, 19.2 dB
     - 19.3, 18.1, 18.3, 18.7 dB
     - yes
   * - IIP3 no lower than -10.7 dBm at tt
     - ``make linearity``
     - -10.7 dBm
     - -9.5 dBm
     - -9.7 dBm
     - yes
   * - Quad DC current at least 1.5 times the RF peak, every corner and crossing
     - row quad_current, ``make crossings``
     - 2.36 to 2.69
     - 1.59 to 1.87
     - 1.58 (ff_cold) to 1.86
     - yes
   * - Power at most 7 mW at tt
     - ``signoff run signoff/murmix.toml``
     - 6.64 mW
     - 6.58 mW
     - 6.58 mW
     - yes

The transconductor's sinks and their mirror are unchanged from the redesign, so it still draws 2.5 mA (25 times the 50 uA reference a side); this was not measured again. The spread is missed because the transconductor loses 0.74 dB from tt to ss_hot on its own (core_gm, redesign) and the switches' conductance falls at ss. The design notes give the trials.

Noise estimate
--------------

``signoff sim signoff/murmix.toml noise --corner tt,ss_cold,ss_hot,ff_cold``. The estimate takes the front end's noise at 2.0 GHz once, its noise at 1.2 GHz through the image conversion gain, and the quad and IF stage averaged over 16 LO phases, with the source at 290 K. The bound is the former figure, with the front end doubled and the quad at balance.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Noise estimate, ssb_nf_db (dB)
     - 9.00
     - 8.38
     - 11.30
     - 7.29
   * - Bound, ssb_nf_bound_db (dB)
     - 10.86
     - 10.38
     - 13.16
     - 9.23
   * - Gain of the same run (dB)
     - 17.21
     - 17.40
     - 15.15
     - 18.23
   * - Quad and IF stage, share of the total
     - 0.74
     - 0.73
     - 0.83
     - 0.66
   * - Switches, share of the total
     - 0.48
     - 0.50
     - 0.52
     - 0.44
   * - Image band, share of the total
     - 0.004
     - 0.006
     - 0.004
     - 0.005
   * - Stage at balance over its mean
     - 1.38
     - 1.45
     - 1.45
     - 1.35
   * - LO peak at the gates (V)
     - 0.425
     - 0.427
     - 0.427
     - 0.422

Of the quad and IF stage's noise at ss_hot on the same core with 16 um switches, the switches' channel noise was 47 %, their flicker noise 9 %, the RC resistor 16 %, the loads 11 %, the followers 8 % and their sinks 9 %. Most of the switches' noise reaches the output while they are fully on, through the end capacitors that hold the source nodes near 160 ohm differential at 400 MHz.

Notch code sweep
----------------

``make codesweep``: image rejection by transient at every code, with the code that the trim picks from its short AC run (target 1.24 GHz). The trimmed code is the best code at every corner and keeps a code on either side.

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
     - 18.70
     - 20.64
     - 22.16
     - 22.78
     - 22.59
     - 21.66
     - 20.55
     - 19.35
     - 3
     - 3
   * - ss_cold
     - 19.23
     - 20.66
     - 20.98
     - 20.21
     - 19.06
     - 17.75
     - 16.56
     - 15.43
     - 2
     - 2
   * - ss_hot
     - 19.59
     - 21.01
     - 21.43
     - 20.79
     - 19.71
     - 18.43
     - 17.24
     - 16.12
     - 2
     - 2
   * - ff_cold
     - 15.95
     - 18.08
     - 20.03
     - 21.49
     - 22.46
     - 22.56
     - 22.12
     - 21.22
     - 5
     - 5

The AC zeros at tt run from 1395 MHz at code 0 to 1117 MHz at code 7 in steps of 3 to 4 %.

The start-up search will read the IF residual of an image tone at -25 dBm of equivalent source level (25.1 mV available). Scaled from the same sweep, the residual at the IF output (differential peak) is:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Best code (mV)
     - 13.2
     - 16.6
     - 12.2
     - 15.3
   * - Worst code (mV)
     - 22.2
     - 28.3
     - 19.9
     - 32.8

Every residual lies inside the 6 to 60 mV that the detector must cover.

Band edges
----------

``make bandedge``: the conversion bench with RF at 1.9 and 2.1 GHz (IF 300 and 500 MHz) at the trimmed code, and the image at 1.3 and 1.1 GHz.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Gain at IF 300 MHz (dB)
     - 18.58
     - 19.13
     - 16.96
     - 19.17
   * - Gain at IF 400 MHz (dB), conversion bench
     - 17.21
     - 17.40
     - 15.15
     - 18.23
   * - Gain at IF 500 MHz (dB)
     - 15.47
     - 15.55
     - 13.25
     - 16.69
   * - Image rejection at IF 300 MHz (dB)
     - 19.93
     - 18.08
     - 18.97
     - 18.66
   * - Image rejection at IF 500 MHz (dB)
     - 19.28
     - 18.05
     - 18.28
     - 20.68

Crossings
---------

The shortest benches at corners that cross the specification's ranges, from ``signoff/records/crossings.toml`` (``make crossings``). ss_cold is ss at 1.62 V and -20 C with passives high; ff_hot_low is ff at 1.62 V and 85 C with passives low; ss_passives_low is ss at 1.62 V and 85 C with passives low; ff_passives_high is ff at 1.98 V and -20 C with passives high. The IF stability figures come from ``signoff sim signoff/records/crossings.toml ifkick --corner ...`` before ifkick joined the make target.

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
     - 17.40
     - 15.35
     - 15.23
     - 19.21
   * - Image rejection (dB)
     - 20.98
     - 23.80
     - 23.91
     - 20.70
   * - Spur margin (dB)
     - 54.5
     - 60.4
     - 60.2
     - 60.0
   * - Power (mW)
     - 5.78
     - 5.86
     - 5.78
     - 7.30
   * - S11 at the trimmed code (dB)
     - -16.4
     - -10.2
     - -11.8
     - -14.4
   * - IF -3 dB bandwidth (MHz)
     - 753
     - 975
     - 951
     - 803
   * - Common-mode kick decay (dB)
     - 48.5
     - 40.7
     - 41.8
     - 48.4
   * - IF stability, kick decay (dB)
     - 52.2
     - 60.3
     - 60.3
     - 58.0
   * - Quad DC current over RF peak
     - 1.72
     - 1.86
     - 1.79
     - 1.66

Every row holds at every crossing. S11 at ff_hot_low keeps 3.2 dB over its row, and 0.2 dB over the -10 dB target.

Mismatch
--------

``make mismatch``: 300 samples of the LO feedthrough bench at tt on the schematic, which the specification names for that row, 30 samples of the conversion bench at tt, and 30 samples of the LO feedthrough bench at ff_cold, where the IF stage attenuates the LO least. The 30 extracted LO samples at tt come from ``signoff sim signoff/murmix.toml loleak --corner tt``, the bench of the row, whose per-sample logs give the means.

.. list-table::
   :header-rows: 1
   :widths: 34 24 12 12 12

   * - Figure
     - Run
     - Worst
     - Mean
     - Sigma
   * - LO line below the IF line (dB)
     - loleak, 300 samples at tt, schematic
     - 37.1
     -
     - 9.5
   * - LO line below the IF line (dB)
     - loleak, 30 samples at tt
     - 34.8
     - 50.1
     - 10.5
   * - LO line below the IF line (dB)
     - loleak, 30 samples at ff_cold
     - 34.0
     -
     - 9.8
   * - DC offset of the differential IF output (mV)
     - loleak, 30 samples at tt, magnitude
     - 10.4
     - 4.0
     - 2.7
   * - DC offset of the differential IF output (mV)
     - loleak, 300 samples at tt, schematic
     - 13.9
     -
     - 2.8
   * - Image rejection after code selection (dB)
     - conversion, 30 samples at tt
     - 22.65
     -
     - 0.07
   * - Gain (dB)
     - conversion, 30 samples at tt
     - 17.14
     -
     - 0.05

Where no mean is given, the command prints only the range and sigma. The trim picked code 3 in every conversion sample.

LO level
--------

``make lolevel``: the conversion bench with the LO at -3, 0 and +3 dBm.

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 16 14

   * - Corner and LO
     - Gain (dB)
     - Image rejection (dB)
     - Spur margin (dB)
     - Power (mW)
   * - tt, -3 dBm
     - 17.09
     - 21.80
     - 64.5
     - 6.53
   * - tt, 0 dBm
     - 17.21
     - 22.78
     - 61.8
     - 6.58
   * - tt, +3 dBm
     - 16.91
     - 23.62
     - 59.3
     - 6.62
   * - ss_cold, -3 dBm
     - 17.58
     - 20.20
     - 56.3
     - 5.76
   * - ss_cold, 0 dBm
     - 17.40
     - 20.98
     - 54.5
     - 5.78
   * - ss_cold, +3 dBm
     - 16.11
     - 21.38
     - 57.5
     - 5.81

At ss_cold the gain falls 1.3 dB from 0 to +3 dBm, against 2.0 dB on the redesign, because the switches keep more headroom at the LO peak.

Headroom
--------

``make headroom``, schematic (the bench probes schematic devices): each device's drain-source voltage beyond its saturation voltage at the operating point with the LO at balance, and the on switch's with the quad held at the LO peak by 45 uA into its bias resistors. The IF drop is the supply less the load node's DC voltage at balance, budgeted at 0.47 V at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Margin (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Bleeders
     - 0.340
     - 0.120
     - 0.179
     - 0.531
   * - Cascodes
     - 0.546
     - 0.623
     - 0.433
     - 0.632
   * - Pair
     - 0.148
     - 0.142
     - 0.126
     - 0.171
   * - Sinks
     - 0.049
     - 0.088
     - 0.063
     - 0.020
   * - Switches at balance
     - 0.858
     - 0.616
     - 0.524
     - 1.202
   * - Switch at the LO peak, margin
     - 0.488
     - 0.220
     - 0.106
     - 0.878
   * - Switch at the LO peak, drain-source voltage
     - 0.678
     - 0.391
     - 0.350
     - 1.029
   * - IF drop from the supply
     - 0.379
     - 0.450
     - 0.460
     - 0.293
   * - Source nodes (V)
     - 0.419
     - 0.425
     - 0.455
     - 0.370

The lower source nodes cost the sinks part of their margin at ff_cold, 20 mV against 40 mV on the redesign. The common-mode kick row keeps 41.5 dB at ff_cold.

Source-node currents
--------------------

``make lowave``, schematic (the bench probes schematic devices): the pair's drain current, the current of one side of the quad and v(x_p) over the last LO period, and the 2.0 GHz line of the pair current against the quad's DC current.

.. list-table::
   :header-rows: 1
   :widths: 10 16 14 14 14 14 14

   * - Corner
     - Pair current (mA)
     - Quad side, least (mA)
     - Quad side, mean (mA)
     - v(x_p) (V)
     - Pair, 2.0 GHz line (mA)
     - Quad DC over RF peak
   * - tt
     - 0.66 to 1.55
     - 0.0096
     - 0.54
     - 0.54 to 0.66
     - 0.36
     - 1.55
   * - ss_cold
     - 0.61 to 1.57
     - 0.0076
     - 0.58
     - 0.55 to 0.66
     - 0.39
     - 1.52
   * - ss_hot
     - 0.71 to 1.46
     - 0.033
     - 0.57
     - 0.57 to 0.67
     - 0.35
     - 1.63
   * - ff_cold
     - 0.57 to 1.71
     - 0.0023
     - 0.50
     - 0.49 to 0.62
     - 0.43
     - 1.25

The schematic's input is not matched for the drawn transconductor, so it passes more RF current than the extracted circuit, on which the quad_current row is judged (1.58 at ff_cold).

IF capacitor 30 % larger
------------------------

``make ifcap30``: the ifband row at ss_hot on a copy whose capacitor ahead of the followers is 30 % larger (tests/cases/if_capacitor_30.patch). It reads 654 MHz against 725 MHz as drawn, so the row holds with that error. The planted fault with the capacitor four times too large is caught by the row (fault_if_capacitor).

Current share
-------------

``make share``, schematic: the quad's share of the pair's signal current at 2.0 GHz and 1.2 GHz, with the quad held in one state and its outputs shorted for AC. At the code that the schematic's trim picks (4, 2, 2 and 6) the quad takes -8.3, -8.1, -9.3 and -8.2 dB of the RF current and -27.9, -26.5, -28.3 and -27.4 dB of the image current at tt, ss_cold, ss_hot and ff_cold. Over the eight codes the RF share runs from -7.99 to -10.84 dB and the image share from -18.4 to -29.4 dB.

Linearity
---------

``make linearity``: the two-tone bench drives equal tones at 2.0 and 2.2 GHz at -40 to -25 dBm each, so the third-order products fall at 200 and 800 MHz. IIP3 = P_in + (P_400 - P_200)/2 is the mean over the two lowest levels, and the run is refused unless the 200 MHz product rises 3 dB per dB there within 0.3 dB per dB. The compression bench sweeps the 2.0 GHz tone alone.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - tt
     - ff_cold
   * - IIP3 from the 200 MHz product (dBm)
     - -9.65
     - -9.88
   * - Slope of the 200 MHz product between the two lowest levels (dB per dB)
     - 2.99
     - 3.00
   * - IIP3 from the 800 MHz product, printed only (dBm)
     - -7.76
     - -8.25
   * - Small-signal gain (dB)
     - 17.21
     - 18.23
   * - Input 1 dB compression (dBm)
     - -18.6
     - -19.0

The two-tone run at ff_cold, which its reader refused on the redesigned core because the 200 MHz product moved by 0.149 dB between the two periods read at -40 dBm, settles on this core: that product moves 0.010 dB. The cause of the earlier drift was not traced. The 800 MHz product moves 0.55 dB at ff_cold, so its intercept is printed and not checked, as before. The intercept at tt is kept in model/linearity.txt for the model's third-order term.

Model against the transistors
-----------------------------

``make modelrecords`` beside ``make codesweep``: image rejection at 400 MHz at every code, model and transistors.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 8 8 8 8 8 8 14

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
     - 18.56
     - 20.56
     - 22.11
     - 22.70
     - 22.37
     - 21.31
     - 20.11
     - 18.91
     - 0.45
   * - ss_cold, model
     - 19.23
     - 20.69
     - 20.94
     - 20.06
     - 18.76
     - 17.40
     - 16.17
     - 15.05
     - 0.40
   * - ss_hot, model
     - 19.62
     - 21.11
     - 21.54
     - 20.85
     - 19.67
     - 18.32
     - 17.06
     - 15.91
     - 0.21
   * - ff_cold, model
     - 15.48
     - 17.68
     - 19.63
     - 21.10
     - 21.94
     - 21.91
     - 21.34
     - 20.43
     - 0.78

The model's best code is the transistors' at tt, ss_cold and ss_hot. At ff_cold the model puts code 4 0.02 dB above code 5, where the transistors put code 5 0.09 dB above code 4, so the two differ by one code there at a loss of 0.09 dB. The model's gain at the trimmed code is 16.98, 17.17, 14.99 and 17.94 dB against 17.21, 17.40, 15.15 and 18.23 dB for the transistors. Over the IF band (RF 1.9 to 2.1 GHz) at the trimmed code the model's lowest image rejection is 19.5, 17.7, 18.4 and 18.0 dB at tt, ss_cold, ss_hot and ff_cold. Every code at every IF point is in build/records/model_CORNER_image_rejection.csv, and the plot of tt is in the datasheet. The model's notch zeros at tt run from 1415.1 MHz at code 0 to 1134.7 MHz at code 7.

S11 curves
----------

``make s11curve``: S11 from 1 to 3 GHz at the trimmed code. The worst figure over 1.9 to 2.1 GHz is -14.5, -16.4, -15.3 and -13.2 dB at tt, ss_cold, ss_hot and ff_cold, and the match is deepest at 1990, 1970, 2020 and 1990 MHz.

Start-up search
---------------

The injector, detector-reading, code-step and mode-change records below were run before the detector's offset reference got its own start-up kick, and were not rerun after it. With the kick, the detector alone gives the same operating point, slope, settling and off current to the printed digits at every corner (``signoff sim signoff/murmix.toml detect --corner C --schematic``).

Injected tone
~~~~~~~~~~~~~

``signoff sim signoff/murmix.toml inject --corner C --schematic``, every block schematic. The 400 MHz line of the injected tone is set against that of a -25 dBm image from the source with the injector off. The 800 MHz line comes from the tone's second harmonic, which the LO translates to 800 MHz, and the no-tone line is the 400 MHz line with tone_en high and the tone pin held at 0 V. The off-state load is what each RF pin sees at 2 GHz with tone_en low. ``make inject`` runs the same bench on the extracted core, and has not been run yet.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 400 MHz line of the injected tone (mV)
     - 17.10
     - 18.70
     - 13.03
     - 21.04
   * - equivalent image (dBm)
     - -24.71
     - -24.89
     - -24.76
     - -25.31
   * - 800 MHz line against the 400 MHz line (%)
     - 0.21
     - 4.0
     - 5.7
     - 2.3
   * - no-tone line below the tone's line (dB)
     - 145.7
     - 147.3
     - 179.7
     - 135.2
   * - off-state load of each pin (fF)
     - 3.80
     - 4.13
     - 4.19
     - 3.43
   * - supply with the tone on (uA)
     - 264
     - 242
     - 245
     - 295

Detector readings
~~~~~~~~~~~~~~~~~

``make detector``, core extracted: the detector's settled reading at each code, 110 to 120 ns after the code is set, with a 1.2 GHz image of -20, -25 and -30 dBm from the RF source (a sine), and then with the RF source silent and the square tone injected through murmix_inject. The trimmed code is 3 at tt and 5 at ff_cold. At every level, and with the injected tone, the lowest reading is at the trimmed code, so the ranking of the codes does not change between -30 and -20 dBm. At tt codes 3 and 4 read within 0.2 to 4.5 mV of each other, and at ff_cold codes 4, 5 and 6 within 4.6 mV with the injected tone. The injected tone reads from 14 to 37 mV above the -25 dBm sine at tt, and from 40 mV below to 52 mV above it at ff_cold: its level is near -25 dBm of equivalent image, but its residual is not that of a sine at every code, since its harmonics also reach the IF. The detector ran with the step control's trtol at 7 (see the design notes, time step of the search bench).

.. list-table:: tt, trimmed code 3
   :header-rows: 1
   :widths: 36 8 8 8 8 8 8 8 8

   * - det (mV) at code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - image from the source, -20 dBm
     - 692.9
     - 610.3
     - 545.0
     - 516.3
     - 520.8
     - 552.8
     - 591.0
     - 630.2
   * - image from the source, -25 dBm
     - 514.3
     - 425.7
     - 355.5
     - 323.6
     - 324.9
     - 355.2
     - 394.3
     - 436.0
   * - image from the source, -30 dBm
     - 311.3
     - 234.6
     - 182.5
     - 160.7
     - 160.9
     - 180.3
     - 207.7
     - 239.8
   * - injected square tone
     - 528.8
     - 445.6
     - 384.1
     - 359.2
     - 361.7
     - 387.8
     - 421.1
     - 457.8

.. list-table:: ff_cold, trimmed code 5
   :header-rows: 1
   :widths: 36 8 8 8 8 8 8 8 8

   * - det (mV) at code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - image from the source, -20 dBm
     - 785.2
     - 711.4
     - 640.6
     - 586.4
     - 555.3
     - 553.0
     - 567.8
     - 593.9
   * - image from the source, -25 dBm
     - 628.8
     - 551.6
     - 477.1
     - 416.1
     - 375.9
     - 368.1
     - 382.3
     - 410.7
   * - image from the source, -30 dBm
     - 444.9
     - 362.6
     - 285.1
     - 226.2
     - 189.4
     - 181.3
     - 192.1
     - 216.3
   * - injected square tone
     - 588.6
     - 511.3
     - 462.7
     - 438.9
     - 424.3
     - 419.8
     - 421.2
     - 432.4

Code step
~~~~~~~~~

``make codestep``, core extracted. The notch code moves by bank bit 2 and, in a second run, by bit 0, from the trimmed code, 390 ns after power-up, and the detector's reading is taken at each later falling clock edge, where the comparator would decide. The count is the number of clocks after which every later reading lies within 1 mV of the final one. The sequencer's settle count is the largest, 8 clocks.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - trimmed code
     - 3
     - 2
     - 2
     - 5
   * - clocks to 1 mV, bit 2
     - 6
     - 4
     - 3
     - 2
   * - clocks to 1 mV, bit 0
     - 2
     - 3
     - 2
     - 8

Search
~~~~~~

Bench search in ``signoff run signoff/murmix.toml`` (from ``.ci/run``), core extracted, with the detector's start-up kick; ``signoff sim signoff/murmix.toml search --corner tt,ss_cold,ss_hot,ff_cold`` runs the same bench. Each corner runs the short AC trim, the search transient with the sequencer's RTL in the loop and the pins at the trimmed code with bit 2 inverted, and the conversion bench at the code found and at the trimmed code. The readings are those of det 10 ns before each compare, and the baseline that of det with the tone off, held before the tone check. At ff_cold codes 4 and 5 read 0.35 mV apart, within the decision error, and the search kept code 4, 0.13 dB below the trimmed code. The CPU time is that of the whole bench, with the trimmed code's conversion beside the search transient and, at ff_cold, the found code's after it, on an 8-core machine that runs the search transient about half as fast as the one of the earlier records, beside the rest of signoff.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - trimmed code
     - 3
     - 2
     - 2
     - 5
   * - start code on the pins
     - 7
     - 6
     - 6
     - 1
   * - code found
     - 3
     - 2
     - 2
     - 4
   * - image rejection at the code found (dB)
     - 22.68
     - 20.87
     - 21.34
     - 22.35
   * - against the trimmed code (dB)
     - 0.00
     - 0.00
     - 0.00
     - -0.13
   * - rising clock edge of done after reset release
     - 101
     - 103
     - 105
     - 103
   * - baseline, no tone (mV)
     - 22.56
     - 48.19
     - 102.48
     - 0.58
   * - det at code 0 (mV)
     - 516.9
     - 349.0
     - 428.6
     - 566.6
   * - det at code 1 (mV)
     - 429.9
     - 306.0
     - 363.1
     - 492.3
   * - det at code 2 (mV)
     - 365.1
     - 294.2
     - 339.1
     - 437.3
   * - det at code 3 (mV)
     - 339.6
     - 310.0
     - 353.2
     - 413.0
   * - det at code 4 (mV)
     - 345.4
     - 336.3
     - 384.6
     - 399.6
   * - det at code 5 (mV)
     - 376.2
     - 367.6
     - 428.1
     - 399.9
   * - det at code 6 (mV)
     - 415.9
     - 394.7
     - 467.9
     - 403.8
   * - det at code 7 (mV)
     - 456.8
     - 422.5
     - 512.0
     - 418.0
   * - CPU of the bench (s)
     - 2781
     - 2681
     - 2770
     - 3764

Mode changes
~~~~~~~~~~~~

``make modes`` at tt, core extracted; the pins carry code 7, where the search bench starts at tt. Each case runs in its own ngspice process.

- No tone, the tone pin held low with search high: the search ended on the pins' code 7 with done high 446 ns after the release of reset, on rising edge 23, where the tone check ends, and tone_en low (see the design notes, search with no tone). Before that check the same case ended on code 3, after every visit had replaced the held code.
- Reset held low at 700 ns, while the search's first visit had code 6 on the notch: code_q was back at the pins' code 7 1.06 ns later, with tone_en and det_en low.
- search falling at 700 ns: the same, 1.06 ns.
- The tone running with search low: the 400 MHz line at the IF is 0.57 uV, against 18.63 mV at the same code with the search's tone on, 100 ns after tone_en rises; 90.3 dB below.
