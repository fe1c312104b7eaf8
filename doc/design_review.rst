Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and found the faults below, each with its failing case. The plan was then fixed, and each fix is covered by a test, a bench or a recorded run. A second reading of the plan later brought two more cases, D1 and D2, which were checked by simulation on the first-cut circuit.

Figures below are schematic figures with estimated wire loads, made by the command named beside them.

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
     - Row lo_feedthrough, bench loleak with 30 samples at tt: worst 37.4 dB (``signoff sim signoff/murmix.toml loleak``). The 300-sample run whose sigma is recorded comes with the corners and mismatch step.
   * - R2
     - With the bank across the coil the trim picks code 0 at the slow corners, the branch shunts RF and gain drops 5 to 9 dB.
     - serious
     - A fixed Cb across Ln sets the pole, and the bank trims the end capacitors, so the code moves the zero and leaves the branch's RF reactance.
     - Bench share, recorded at tt and ss_cold (``make share``): the quad's share of the pair's current at 2.0 GHz is -3.08 to -3.24 dB at tt and -2.94 to -2.98 dB at ss_cold over all eight codes, against -14.2 to -17.4 dB at 1.2 GHz. The conversion bench prints its code and notch at every corner.
   * - R3
     - Reading the -3 dB point against the 200 MHz gain overstates the bandwidth, and at an LO of 1.0 GHz the product 3 LO - RF lands on the IF.
     - serious
     - A low-pass response is fitted to the gains at 200 to 800 MHz and read against its own zero-frequency gain. The 1.0 GHz step is left out.
     - tests/test_fit.py: single poles at 450 and 553 MHz read within 2 %. The recorded ss_hot run with the IF capacitor 30 % larger comes with the corners step.
   * - R4
     - S11 follows the notch code through Cgd feedback, and the s11 deck did not trim.
     - serious
     - The s11 deck runs the trim and prints S11 at every code. The input is matched with Lg of 15 nH and Ls of 0.8 nH.
     - Bench s11 at every corner: worst over the codes -9.5 dB (ff_cold, code 0), at the trimmed code -10.7 dB at tt, -12.8 dB at ss_cold, -11.0 dB at ss_hot and -10.3 dB at ff_cold.
   * - R5
     - The planted end-capacitor fault at half size is absorbed by the bank.
     - serious
     - The fault enters one end capacitor's fixed MIM at a tenth of its area.
     - Planted with the model step; listed in signoff/pending as fault_end_capacitor.
   * - R6
     - About 110 whole-circuit transients could pass 240 core-minutes.
     - serious
     - At most 2 CPU minutes a whole-circuit transient, a read window that starts once the IF line has settled, and short rows on each drawn block alone.
     - Timed: one 60 ns whole-circuit transient takes 3.1 s of analysis. The CPU time of each bench and of the whole CI run (53 s on 8 cores, 270 s of CPU) is in the design notes.
   * - R7
     - The gain budget left out the Miller term, the RF shunt and the IF roll-off at ss_hot.
     - minor
     - Budget rewritten, R_L at about 480 ohm.
     - Row conversion_gain at every corner: 19.2 dB at ss_hot and 20.5 dB at ss_cold.
   * - R8
     - The source nodes cannot follow the LO envelope, so the quad current nears zero at each crossing at ff_cold.
     - minor
     - C_X is budgeted and kept small, and the quad-current rule is stated at every corner.
     - The tt transient of the pair current and v(x_p) and the runs at -3, 0 and +3 dBm of LO come with the corners step.
   * - R9
     - A failed operating point falls back silently to a transient one, and an open code pin reads 0 V with no error.
     - minor
     - Every deck turns the fallback off, and the bench reader refuses a log that shows it. Each code input has a weak pull-down. The trim refuses a bank whose zero does not fall at each code step.
     - tests/test_benches.py: tests/cases/code1_open.patch leaves code1 open, and the trim fails at code 2.
   * - R10
     - A pulse LO that starts at one rail charges the coupling capacitors, and the source-node step couples onto ln_p and ln_n.
     - minor
     - Sources start at their mean. A record is read from the first period that lies, with every later one, within 0.1 dB of the last, and fails when its last two periods disagree.
     - tests/test_spectrum.py: a settling record read from t = 0 fails, and the same record read where it has settled passes.
   * - R11
     - At MIM high the zero sits near 1.2 GHz at code 0, so the switches' off-capacitance would leave no code below it.
     - minor
     - The bank is centred with the switches' off-capacitance included: the fixed end capacitors are 2.31 pF.
     - The trim's AC run at ss_cold, every code: zeros from 1050 to 1236 MHz, code 1 chosen at 1203 MHz.
   * - D1
     - The rows that the specification binds to extracted transistors run only on the schematic, so a layout that doubles C_X could miss gain or S11 while the rows pass.
     - serious
     - Once the four core blocks are drawn, conversion, ifband and s11 run on the top level with the extracted netlists substituted, at each row's corners, and count in the CI time.
     - Listed in signoff/pending as extracted_rows until the layout exists.
   * - D2
     - The transconductor could be a common-mode Colpitts oscillator, because the 20 pF between the coil feet grounds them only differentially.
     - checked, did not hold
     - None needed: with the sinks' drain capacitance on the feet, a 0.1 V common-mode kick at the RF inputs decays by more than 50 dB within 15 ns at every corner, LO off and on. No capacitor from the feet to vss was added.
     - Row cm_stability, bench cmkick at every corner: at least 51 dB (ff_cold).
