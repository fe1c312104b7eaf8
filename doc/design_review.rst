Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and found the faults below, each with its failing case. The plan was then fixed, and each fix is covered by a test, a bench or a recorded run. A second reading of the plan later brought D1 and D2, which were checked by simulation on the first-cut circuit. D3 came from a transient sweep of the notch codes on the first cut. T1 to T7 came from a review of the image-rejection redesign, and their figures are those of that design. N1 to N5 came from a review of the noise repair, and I1 to I3 from an independent review of the IF stage that the noise repair changed, worked on the schematic. Their figures are those of the current design. The figures of R1 to D3 are those of the first design. S1 to S5 came from the review of the start-up search, and their figures are those of the search's blocks as built. S6 came from a supply-ramp run of the detector.

Unless a line says otherwise, figures below come from the four core blocks extracted (capacitance only) with the IF stage and bias as schematic, made by the command named beside them. The records they cite are in the records document.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - LO feedthrough: the pair's threshold mismatch, commutated as a DC current, leaves the 1.6 GHz line 23 to 28 dB below the IF for the worst of 30 seeds, short of 30 dB.
     - serious
     - Each side's current is set by a long-channel sink under its degeneration coil, with a MIM capacitor between the coil feet, so pair mismatch moves a source voltage instead of a current. The IF response is second order.
     - Row lo_feedthrough, bench loleak with 30 samples at tt: worst 35.3 dB (``signoff run signoff/murmix.toml``). Recorded over 300 samples on the schematic (``make mismatch``): worst 34.5 dB, mean 49.9 dB, sigma 8.9 dB. Row bleed_mismatch of the drawn bleeders: at most 4.5 uA over 30 samples against 15 uA.
   * - R2
     - With the bank across the coil the trim picks code 0 at the slow corners, the branch shunts RF and gain drops 5 to 9 dB.
     - serious
     - A fixed Cb across Ln sets the pole, and the bank trims the end capacitors, so the code moves the zero and leaves the branch's RF reactance.
     - Bench share, recorded at tt and ss_cold on the schematic (``make share``): the quad's share of the pair's current at 2.0 GHz is -3.1 to -3.3 dB over all eight codes at both corners, against -10.6 to -16.6 dB at 1.2 GHz. The conversion bench prints its code and notch at every corner.
   * - R3
     - Reading the -3 dB point against the 200 MHz gain overstates the bandwidth, and at an LO of 1.0 GHz the product 3 LO - RF lands on the IF.
     - serious
     - A low-pass response is fitted to the gains at 200 to 800 MHz and read against its own zero-frequency gain. The 1.0 GHz step is left out.
     - tests/test_fit.py: single poles at 450 and 553 MHz read within 2 %. Recorded ss_hot run with the IF capacitor 30 % larger (``make ifcap30``): 604 MHz against 676 MHz as drawn, so the row still holds, because the circuit keeps more margin than that error takes. The planted fault with the capacitor four times too large reads 305 MHz and is caught.
   * - R4
     - S11 follows the notch code through Cgd feedback, and the s11 deck did not trim.
     - serious
     - The s11 deck runs the trim and prints S11 at every code. The input is matched with Lg of 13.5 nH and Ls of 0.8 nH, set for the extracted transconductor.
     - Bench s11 at every corner, at the trimmed code: -12.6 dB at tt, -14.3 dB at ss_cold, -12.4 dB at ss_hot and -12.1 dB at ff_cold. Over all codes the worst is -11.0 dB (ff_cold).
   * - R5
     - The planted end-capacitor fault at half size is absorbed by the bank.
     - serious
     - The fault enters one end capacitor's fixed MIM at a tenth of its area, in the schematic and the layout script.
     - Planted as tests/faults/end_capacitor.patch. The widened bank still absorbs most of it: image rejection stays at 12.7 to 14.0 dB, so the image_rejection entry is a listed miss in signoff/pending. The trim reaches the edge of the bank, which the rows trim_range (whole circuit) and notch_bottom (drawn notch) catch. The model bench prints its notch table, and with the slip code 7's zero moves from 1123.5 to 1268.8 MHz at tt, which row model_notch_bottom catches (records, model against the transistors).
   * - R6
     - About 110 whole-circuit transients could pass 240 core-minutes.
     - serious
     - At most 2 CPU minutes a whole-circuit transient, a fixed read window with a settling check, and short rows on each drawn block alone.
     - Timed: one 80 ns whole-circuit transient with the core extracted takes about 40 s of CPU. The whole CI run and each bench's CPU time are in the design notes.
   * - R7
     - The gain budget left out the Miller term, the RF shunt and the IF roll-off at ss_hot.
     - minor
     - Budget rewritten, R_L at about 480 ohm.
     - Row conversion_gain at every corner: 17.4 dB at ss_hot and 18.7 dB at ss_cold.
   * - R8
     - The source nodes cannot follow the LO envelope, so the quad current nears zero at each crossing at ff_cold.
     - minor
     - C_X is budgeted and kept small, and the quad-current rule is stated at every corner.
     - Recorded (``make lowave``, schematic): at ff_cold one side of the quad falls to about 1 uA at the LO crossings, and its mean current is 1.9 times the RF current peak. Conversion at -3, 0 and +3 dBm of LO at tt and ss_cold (``make lolevel``): gain 16.6 to 19.0 dB, image rejection 14.5 to 16.8 dB.
   * - R9
     - A failed operating point falls back silently to a transient one, and an open code pin reads 0 V with no error.
     - minor
     - Every deck turns the fallback off, and the bench reader refuses a log that shows it. Each code input has a weak pull-down. The trim refuses a bank whose zero does not fall at each code step.
     - tests/test_benches.py: tests/cases/code1_open.patch leaves code1 open, and the trim fails at code 2.
   * - R10
     - A pulse LO that starts at one rail charges the coupling capacitors, and the source-node step couples onto ln_p and ln_n.
     - minor
     - Sources start at their mean. Each transient runs 80 ns, and its wanted line is read by ngspice's fourier over the last period and over the period ending 10 ns earlier. A record whose line moves by more than 0.1 dB between them is refused.
     - tests/test_fourier.py: a settling record read in its first period fails, and the same record read where it has settled passes.
   * - R11
     - At MIM high the zero sits near 1.2 GHz at code 0, so the switches' off-capacitance would leave no code below it.
     - minor
     - The bank is centred with the switches' off-capacitance and the extraction included: 29.4 um end capacitors.
     - Rows notch_top and notch_bottom of the drawn notch (``signoff run signoff/murmix_core.toml``): code 0 at least 1304 MHz and code 7 at most 1177 MHz over the corners, against 1267 and 1193 MHz.
   * - D1
     - The rows that the specification binds to extracted transistors run only on the schematic, so a layout that doubles C_X could miss gain or S11 while the rows pass.
     - serious
     - The four core blocks are drawn, and every row of murmix.toml simulates their extracted netlists at its corners.
     - Closed: ``signoff run signoff/murmix.toml`` simulates the extracted core in every bench. The extraction cost 1.1 dB of gain and moved S11 from -11.4 to -8.9 dB at tt before the gate coil was set for it.
   * - D2
     - The transconductor could be a common-mode Colpitts oscillator, because the 20 pF between the coil feet grounds them only differentially.
     - checked, did not hold
     - None needed: a 0.1 V common-mode kick at the RF inputs decays by more than 45 dB within 15 ns at every corner and crossing, LO off and on. No capacitor from the feet to vss was added.
     - Row cm_stability, bench cmkick at every corner: at least 48.5 dB; 47.3 dB at the ff_hot_low crossing.
   * - D3
     - The trim took the code whose AC zero lay nearest the image, and a transient sweep of all codes found the best image rejection up to 0.7 dB away, at the edge of the bank at the slow corners. With the image tone alone the quad's commutation carries the image to 2.0 GHz at the source nodes, which no frozen-quad AC run sees.
     - serious
     - The AC run is kept and aimed at 1.23 GHz, the zero at which the transient sweep of the extracted core finds the best rejection at every corner. The bank was widened and recentred so that this zero lies inside it at every corner.
     - Recorded code sweep (``make codesweep``): the trimmed code is within 0.07 dB of the best at every corner (0.05 dB at ss_cold, 0.07 dB at ff_cold, the best code itself at tt and ss_hot). The model carries the same path, as the quad's conductance and the pair's current varying at twice the LO, and matches the sweep within 0.81 dB at every code and corner (``make modelrecords``). Without the pair's part it missed by up to 1.4 dB at tt.
   * - T1
     - A bleed of 0.8 to 1.0 mA leaves the quad's DC current below 1.5 times the RF peak, so it cuts off on the tone's troughs.
     - serious
     - The bleed stops at 0.65 mA a side, with narrower switches and a smaller coil taking the rest.
     - Row quad_current at every corner, from ammeters at the quad's pins on the extracted core: at least 1.59 (ff_cold); ``make crossings``: at least 1.64. ``make lowave`` (schematic): 1.21 at ff_cold, where the schematic's unmatched input passes more RF current. ``make linearity``: P1dB -18.0 dBm at tt and -18.4 dBm at ff_cold.
   * - T2
     - A larger IF load could miss the IF bandwidth row.
     - serious
     - The load is about 870 ohm, and its capacitor was cut from 6.3 to 4.8 um square.
     - Row if_bandwidth: 552 MHz at ss_hot. ``make ifcap30``: 488 MHz, a recorded miss, so a 30 % error of the second pole's capacitor is no longer covered.
   * - T3
     - Gain above 20 dB costs IIP3 dB for dB.
     - serious
     - The load is sized for gain within the headroom of the slow corners, and gain stays below 17 dB.
     - ``make linearity``: IIP3 -9.5 dBm at tt; the ff_cold two-tone run was refused by its reader (not settled). Row conversion_gain: 16.9 dB at ff_cold.
   * - T4
     - No row of the plan's table reaches 20 dB at every corner.
     - serious
     - A 4 nH coil with every branch capacitor and bank switch doubled, 8 um switches, and the trim aimed at 1.24 GHz.
     - ``make codesweep``: 20.9 to 22.8 dB at the trimmed code, which is the best code at every corner. ``make bandedge``: at least 17.8 dB at IF 300 and 500 MHz. ``make modelrecords``: at least 18.0 dB over the band. ``make share``: -10 dB of RF and -29 to -31 dB of image current into the quad.
   * - T5
     - Wider bleeders load the source nodes and slow them against the LO envelope.
     - serious
     - A 40 um pfet cascode between each bleeder and its source node, biased from a replica over a resistor divider.
     - ``make lowave`` and ``make share`` at every corner (schematic). ``make headroom``: the bleeders keep 107 mV beyond saturation at ss_cold and the cascodes at least 0.42 V.
   * - T6
     - LO feedthrough falls with larger bleeders and a smaller RF share.
     - minor
     - Bleeders at l = 2 behind the cascodes, and the sinks at l = 2, which halves their current mismatch.
     - Row lo_feedthrough, 30 samples: 32.2 dB at worst (the 33 dB target is missed). ``make mismatch``: 35.6 dB at worst over 300 samples on the schematic. Row bleed_mismatch: at most 2.4 uA over 30 samples.
   * - T7
     - S11 moves with the source-node impedance.
     - minor
     - The gate and degeneration coils were swept on the drawn core and kept at 13.5 and 0.8 nH, which hold image rejection above 20 dB at ss_cold.
     - Row s11 at every corner: at most -12.8 dB at the trimmed code; over all codes -8.8 dB at worst (ff_cold, code 0), so the -10 dB target is missed there.
   * - N1
     - The noise estimate doubles the front end for the image band, although the front end's noise at 1.2 GHz falls with the image, and takes the switches at balance, where they are noisiest.
     - serious
     - A second .noise of the front end at 1.2 GHz, carried by the image conversion gain of the bench's own transient, and the quad and IF stage averaged over 16 LO phases, each held by current into the switches' bias resistors sized from the gates' measured LO peak. The former figure is printed as a bound. The source is taken at 290 K.
     - Row noise_figure (bench noise) at every corner: 9.00, 8.38, 11.30 and 7.29 dB at tt, ss_cold, ss_hot and ff_cold, with the bound at 10.86, 10.38, 13.16 and 9.23 dB. tests/test_noise.py: a record of known answer for every term, a phase missing and garbled or truncated records, which must fail.
   * - N2
     - Gain at tt is bounded by IIP3 and gain at ss_hot by the noise row, so no lever that lifts every corner alike meets both.
     - serious
     - The spread between tt and ss_hot was budgeted first (1 dB of headroom at the LO peak, the rest temperature and process), the levers that do not pass through the gain came before those that do, and rejection was traded only along a measured slope at ss_hot (0.46 dB of noise for 0.18 to 0.25 dB of rejection with 20 um switches).
     - Conversion and noise at the four corners after each trial, in the design notes. Gain 15.15 to 18.23 dB, spread 2.06 dB (the 1.4 dB target is missed and listed), image rejection at least 20.98 dB. ``make linearity``: IIP3 -9.65 dBm at tt.
   * - N3
     - A bleed that falls with temperature costs headroom at ss_hot and the quad-current margin at ff_cold.
     - serious
     - No temperature-dependent bleed. The IF drop at ss_hot is budgeted at 0.47 V, and the hot-corner levers lower it (load of about 750 ohm) or lower the source nodes (LO common mode about 0.08 V lower). The bleed was cut by 5 % for the quad-current row.
     - ``make headroom``: the on switch keeps 0.106 V beyond saturation at the LO peak at ss_hot and 0.220 V at ss_cold, with 0.460 V of IF drop at ss_hot. ``make lolevel``: at ss_cold the gain falls 1.3 dB from 0 to +3 dBm. Row quad_current: at least 1.58 (ff_cold).
   * - N4
     - The resistor ahead of the followers holds the LO line's attenuation and the IF bandwidth, so cutting it alone loses both.
     - serious
     - The resistor was cut to a third only once each follower bootstraps its load node through a MIM capacitor in place of the load capacitor, which gives the IF low-pass complex poles and widens the band.
     - Row if_bandwidth: 725 MHz at ss_hot. ``make ifcap30``: 654 MHz. Row lo_feedthrough: 34.8 dB at worst over 30 samples. ``make mismatch``: 37.1 dB at worst over 300 samples on the schematic, and 34.0 dB over 30 samples at ff_cold. Row if_stability for the new loop (see I1).
   * - N5
     - The search's detector, planned for residuals from 15 mV, cannot rank the codes of a core whose residual at the trimmed code is 8 to 21 mV.
     - serious
     - Each design step states the IF residual at the best and worst code at every corner for an image at -25 dBm of equivalent source level, and the detector is to cover 6 to 60 mV.
     - ``make codesweep`` (residual_best_mv, residual_worst_mv): 13.2 and 22.2 mV at tt, 16.6 and 28.3 at ss_cold, 12.2 and 19.9 at ss_hot, 15.3 and 32.8 at ff_cold. The detector's readings at every corner belong to the search step.
   * - I1
     - The first if_stability row judged 13 to 15 ns after the kick and did not check that the runs without the kick were at rest, so a loop ringing with a Q of 15 at 1 GHz read 23.7 dB and passed, and so did a steady oscillation present in both runs.
     - minor
     - The late window is 3 to 5 ns after the kick, and the reader refuses a run without the kick that is not flat (LO off) or does not repeat over 5 ns (LO on).
     - tests/test_ifkick.py: a decay of known answer in both orders, a ringing record that reads below 10 dB, an oscillating and a drifting quiet run, and truncated or missing records, which must fail. Row if_stability: 51.0 to 62.6 dB at the four corners, 52.2 to 60.3 dB at the crossings. The review found the loop gain of the bootstrap at most 0.26 in magnitude at every corner and crossing, differential and common mode (schematic, by double injection), which the project's benches do not measure.
   * - I2
     - measure/ifkick.py had no tests.
     - minor
     - Tests added.
     - tests/test_ifkick.py.
   * - I3
     - The new IF stage attenuates the LO 1.6 to 2.3 dB less than the former one (6.6 dB against 8.2 dB between 400 MHz and 1.6 GHz at tt, 3.6 dB against 5.9 dB at ff_cold, AC at balance on the schematic), against the plan's 8 dB of IF selectivity.
     - minor
     - None in the circuit. The wider switches and the higher gain more than make up for it in the LO feedthrough figure.
     - Row lo_feedthrough: 34.8 dB at worst at tt. ``make mismatch``: 34.0 dB at worst over 30 samples at ff_cold, a corner that the row does not judge.
   * - S1
     - The search rows cannot fail when the search does nothing: every deck drives the code pins with the trimmed code, which a search started there keeps, and every code gives more than 10 dB.
     - serious
     - The search bench drives the pins with the trimmed code with bit 2 inverted, so a search that never replaces the held code ends four codes from the trim, and the rows hold the code found within 0.5 dB of the trimmed code's rejection.
     - Rows search_function_tt and search_function, bench search at every corner. Started at codes 7, 6, 6 and 1 at tt, ss_cold, ss_hot and ff_cold, the search found codes 3, 2, 2 and 4 against trimmed codes 3, 2, 2 and 5, 0 dB to -0.13 dB from the trimmed code's rejection (``signoff sim signoff/murmix.toml search --corner tt,ss_cold,ss_hot,ff_cold``, core extracted). The mode-change record with no tone first showed that a flat response did not leave the pins' code: every visit replaced it, through the bias of the decision path. The sequencer now checks the tone against a no-tone baseline before it searches, and the same case keeps the pins' code 7 with done high (``make modes``; see the design notes, search with no tone).
   * - S2
     - Each swap shares the hold's charge with a comparator input that sat at the live reading, which drags the held reading toward every code visited and can end the search 1 to 2 dB from the best code.
     - serious
     - A 3.3 pF hold, read through a wide pfet follower matched to one from det, so no comparator input ever touches the hold. The swap switches conduct only while the comparator is in reset, and each comparator input sits on its own 0.5 pF capacitor while it evaluates.
     - Row decide_hold, the live input 100 mV above the hold for 16 swaps: 0.032 to 0.069 mV over the four corners. Row decide_error over 30 mismatch samples at tt: 3.23 mV at worst (``signoff run signoff/murmix.toml``; the decision block is schematic). The decision model of the logic bench belongs to the next step.
   * - S3
     - With its buffer's outputs held at vss the injector puts 40 fF from each RF pin to ground, which costs S11 and gain.
     - serious
     - With tone_en low every output device is off and each plate is held only by about 56 kohm of res_high_po to vss, so each pin sees the 27 fF coupling capacitor in series with the plate's junctions.
     - ``signoff sim signoff/murmix.toml inject --corner C --schematic``: each pin sees 3.4 to 4.2 fF with 62 to 80 kohm across it at 2 GHz over the four corners. With the injector attached and off, every earlier row is met in the ``.ci/run`` of the settle count of 8 (``signoff run signoff/murmix.toml``): worst S11 at the trimmed code -13.35 dB at ff_cold, gain 15.10 dB at ss_hot, noise estimate 11.35 dB at ss_hot, IF bandwidth 723.9 MHz at ss_hot.
   * - S4
     - At -20 dBm the transconductor nears cut-off on the tone, and the ranking of the codes could differ from that at -30 dBm.
     - serious
     - The injected tone is set near -25 dBm of equivalent image, and the detector's gain is set for the residuals that the eight codes give at that level.
     - ``signoff sim signoff/murmix.toml inject --corner C --schematic``: the injected tone gives -24.7, -24.9, -24.8 and -25.3 dBm of equivalent image at tt, ss_cold, ss_hot and ff_cold, and the square wave gives 0.17 to 0.42 dB more IF than a sine of its fundamental. The detector's eight readings at -20, -25 and -30 dBm from the RF source, and with the injected tone, are lowest at the trimmed code at every level, at tt and at ff_cold (``make detector``, core extracted; see the records, detector readings).
   * - S5
     - With the sequencer between the code pins and the notch, the weak pull-downs on the notch inputs no longer hold an open pin, which then floats at a logic input.
     - serious
     - The pull-downs sit on the code pins in the top level, ahead of the logic.
     - tests/test_benches.py: tests/cases/code1_open.patch leaves code1 open with search low, and the trim refuses the bank at code 2. The case with a code pin at z in the logic bench's reset test belongs to the next step.
   * - S6
     - A slow supply ramp under det_en leaves the detector's offset reference off, and det reads 0.44 to 0.68 V high.
     - minor
     - Its own kick, released by a copy of its own current.
     - Rows detect_start_current and detect_start_det.
