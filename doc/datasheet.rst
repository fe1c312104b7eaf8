Murmix datasheet
================

Murmix is a double-balanced down-conversion mixer IP for SKY130. It converts RF at 2.0 GHz with a low-side LO at 1.6 GHz to a differential IF at 400 MHz, and rejects the image at 1.2 GHz inside the mixer. A series LC branch across the source nodes of the switching quad has its zero near the image, so that the transconductor's image current flows through the branch instead of the quad. A 3-bit MIM bank on the branch's end capacitors trims the zero at each corner, and the code is a static input. The IF stage drives 200 fF on each pin through source followers.

Block diagram
-------------

.. code-block:: text

                  vdd
        ┌──────────┼────────────────────────────┐
   murmix_bleed    murmix_ifout: loads, RC, followers ──► if_p, if_n
    (pfet sources)   ▲ o_p, o_n
        │       murmix_quad ◄── lo_p, lo_n (MIM coupled, common mode vb_lo)
        └──► x_p, x_n ──┤
                        ├── murmix_notch:  x ─Ce+bank─ ln ═[Ln ∥ Cb]═ ln ─Ce+bank─ x
                        │                                   code0..code2 ──► both banks
                   murmix_gm ◄── rf_p, rf_n (Lg off core)
                        └── ls ─[Ls off core]─ lf: long sinks, MIM between the feet

   murmix_bias: iref ──► vbn, vbp, vbc, vb_gm, vb_lo

The IF stage bootstraps each load node from its follower's output through a MIM capacitor, which gives the IF low-pass complex poles and a wider band for the same attenuation at the LO. The transconductor, quad, bleeders and notch are drawn (``make layout``). The IF stage and the bias are schematic in every figure below.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iref
     - input
     - 50 uA reference current sunk into the chip
   * - rf_p, rf_n
     - input
     - RF after the off-core gate coils
   * - ls_p, ls_n
     - inout
     - transconductor sources, to the degeneration coils
   * - lf_p, lf_n
     - inout
     - degeneration coil feet, to the sinks
   * - lo_p, lo_n
     - input
     - LO, 0 dBm available differentially from 50 ohm a leg
   * - ln_p, ln_n
     - inout
     - notch coil terminals
   * - code0, code1, code2
     - input
     - static notch code, 1.8 V CMOS with weak pull-downs, code 0 is the highest zero
   * - if_p, if_n
     - output
     - buffered IF, 200 fF load each

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Process
     - ss, tt and ff, with the kit's resistor and MIM corners (high with ss, low with ff)
   * - RF
     - 1.9 to 2.1 GHz from 50 ohm a leg, -30 dBm available unless stated
   * - LO
     - 1.6 GHz sine, 0 dBm available differentially (recorded from -3 to +3 dBm)
   * - IF load
     - 200 fF on each pin
   * - Coils, off core
     - gate 13.5 nH, degeneration 0.8 nH, notch 4 nH, each with a series resistance for a Q of 8 at 2.0 GHz

Code selection
--------------

The notch code must be chosen for each part, because the MIM spread moves the zero by about 11 % from the slow to the fast corner. In the figures below the code is picked inside each bench by a short AC run of the whole circuit with the LO at balance. At every code the run takes the ratio of the source-node voltage to the pair's gate-source voltage, finds its minimum between 0.9 and 2.2 GHz, and checks that each code step lowers it. The code whose zero lies nearest 1.24 GHz is kept.

The target is above the image because the quad's conductance and the pair's current vary at twice the LO. They carry image current to 2.0 GHz at the source nodes, where the branch does not short it. A transient sweep of all eight codes (``make codesweep``, extracted) finds the best image rejection with the AC zero near 1.24 GHz at every corner, and the trimmed code is the best one at every corner.

On silicon the same choice is made by the start-up search below, which reads the IF residual of an on-chip image tone at each of the eight codes and keeps the code with the smallest one.

.. list-table:: Code picked at each corner
   :header-rows: 1
   :widths: 25 25 50

   * - Corner
     - Code
     - AC zero (MHz)
   * - tt
     - 3
     - 1252.3
   * - ss_cold (1.62 V, -20 C)
     - 2
     - 1225.4
   * - ss_hot (1.62 V, 85 C)
     - 2
     - 1223.6
   * - ff_cold (1.98 V, -20 C)
     - 5
     - 1251.1

Start-up search
---------------

With search high the sequencer (rtl/murmix_search.sv) picks the notch code from an image tone injected on chip, and with search low the code pins drive the notch through the logic as before. The tone comes in on the tone pin as a 1.2 GHz square wave from the synthesizer. murmix_inject couples it into rf_p and rf_n in opposite phase through about 27 fF a side, near -25 dBm of equivalent image, while the LO runs and the receiver ahead of the mixer is muted. murmix_detect amplifies the 400 MHz residual at if_p and if_n and rectifies it into det, and murmix_decide holds the reading of the best code so far on a 3.3 pF capacitor and compares the live reading with it on the falling clock edge.

The search runs as follows.

1. search is synchronised to clk over two edges. On the next edge the pins' code is taken as the start and best code, and det_en rises with the tone still off.
2. After a warm-up of 8 clocks the hold samples det for 2 clocks: the baseline, the reading with no tone.
3. tone_en rises, and after 8 clocks the pins' code with the tone is compared with the baseline twice, the second time with the comparator's inputs swapped. If both compares say lower, there is no tone: the pins' code stays, det_en falls and done rises. Otherwise the pins' code is held for 2 clocks.
4. The other seven codes follow in a Gray order from the start, one bank bit a step. Each code settles for 8 clocks, a count taken from the code-step record, and is then compared with the held reading twice, the second time with the inputs swapped.
5. A code replaces the held one only when both compares say it is lower, and its reading is then sampled for 2 clocks.
6. After the seventh code the best code is applied, tone_en and det_en fall, and done rises.

With no tone every reading is the baseline, and the decision block's own bias then decides each compare. If that bias says lower, step 3 ends the search; if it does not, no visit can replace the pins' code. Either way the pins' code stays.

A reset or search falling during a run returns the pins' code with the tone off at once, without a clock. From the release of rst_n, with search high and a tone, done rises on rising edge 25 + 7 (8 + 2) + 2 w, where w is the number of codes that replaced the held one (0 to 7). That is 95 to 109 clocks, 1.90 to 2.18 us at 50 MHz. With no tone and the bias saying lower, done rises on edge 23.

.. list-table:: Search ports
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - tone
     - input
     - image tone, 1.2 GHz square wave of 1.8 V, benched with 50 ps edges from 200 ohm
   * - clk
     - input
     - 50 MHz clock, benched with 100 ps edges
   * - rst_n
     - input
     - asynchronous reset, active low
   * - search
     - input
     - high to search, low for the pins' code
   * - code0 to code2
     - input
     - start code of a search, and the code with search low
   * - done
     - output
     - high once the code found is applied, until search falls
   * - code_q0 to code_q2
     - output
     - the code on the notch

.. list-table:: Search blocks, schematic (these blocks are not drawn)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value over the four corners
     - Source
   * - Injected tone, equivalent image at the RF pins
     - -24.71 to -25.31 dBm
     - ``signoff sim signoff/murmix.toml inject --corner C --schematic``
   * - Load of each RF pin with tone_en low, at 2 GHz
     - 3.43 to 4.19 fF
     - the same
   * - Detector slope, 10 to 35 mV of residual
     - 22.0 to 38.3 mV/dB
     - ``signoff run signoff/murmix.toml``, row detect_slope
   * - Detector settling to 0.1 dB
     - 22.5 to 33.8 ns
     - the same, row detect_settle
   * - Detector supply with det_en low
     - at most 0.00015 uA
     - the same, row detect_off
   * - Detector start-up from supply and det_en ramps, with no input
     - supply current within 0.00004 % and det within 0.0001 mV of the operating point
     - the same, rows detect_start_current and detect_start_det
   * - Hold movement over 16 swaps
     - 0.032 to 0.069 mV
     - the same, row decide_hold
   * - Decision error, 30 mismatch samples at tt
     - 3.23 mV at worst
     - the same, row decide_error
   * - Settle count from a code step
     - 8 clocks (bit 0 at ff_cold)
     - ``make codestep``, extracted

.. list-table:: Search on the whole circuit, core extracted
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value over the four corners
     - Source
   * - Code found against the trimmed code's image rejection, search_function
     - -0.13 dB (ff_cold) to 0 dB, at least -0.5 dB
     - ``signoff run signoff/murmix.toml``, bench search
   * - Image rejection at the code found, search_image_rejection
     - 20.87 dB (ss_cold) to 22.68 dB, at least 10 dB
     - the same
   * - Clocks from the release of reset to done
     - 101 to 105
     - the same
   * - Detector, no-tone baseline
     - 0.58 to 102.5 mV
     - the same
   * - Detector, lowest reading above the baseline with the tone
     - 237 mV (ss_hot) to 399 mV
     - the same
   * - No tone: code and done
     - the pins' code, done on clock 23
     - ``make modes``, tt
   * - Reset or search falling mid-search: pins' code back
     - 1.06 ns
     - the same

The search started four codes from the trim found the trimmed code at tt, ss_cold and ss_hot, and at ff_cold code 4, whose reading was 0.35 mV below the trimmed code 5's. Each corner's codes, readings and CPU time are in the records.

Characteristics
---------------

Minimum, typical and maximum are taken over the four corners tt, ss_cold, ss_hot and ff_cold, typical being tt. Rejection and offsets are given after code selection. The sources are marked:

- extracted: the four drawn blocks extracted by Magic (capacitance only), IF stage and bias schematic, run by ``signoff run signoff/murmix.toml`` unless another command is named;
- schematic: every block from spice/ with the floorplan's wire loads;
- model: the real-number model with the parameters of that corner's block runs, run by ``make modelrecords``.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Conversion gain
     - 2.0 GHz to 400 MHz
     - 15.1
     - 17.2
     - 18.2
     - dB
     - extracted
   * - Image rejection
     - equal tones at 2.0 and 1.2 GHz
     - 21.0
     - 22.8
     - 22.8
     - dB
     - extracted
   * - Image rejection over the IF band
     - IF 300 to 500 MHz, worst point
     - 17.7
     - 19.5
     - 19.5
     - dB
     - model
   * - Image rejection at the band edges
     - IF 300 and 500 MHz, worst of the two
     - 18.1
     - 19.3
     - 19.3
     - dB
     - extracted, ``make bandedge``
   * - Spur margin
     - 400 MHz line above every other 200 MHz grid line to 2.0 GHz
     - 54.5
     - 61.8
     - 61.8
     - dB
     - extracted
   * - IF -3 dB bandwidth
     - 200 fF a pin, ss_hot only
     - 725
     -
     -
     - MHz
     - extracted
   * - S11
     - worst over 1.9 to 2.1 GHz
     - -16.4
     - -14.5
     - -13.2
     - dB
     - extracted
   * - LO line below the IF line
     - tt, 30 mismatch samples
     - 34.8
     - 50.1 (mean)
     - 83.6
     - dB
     - extracted
   * - DC offset at the IF output
     - tt, 30 mismatch samples, magnitude
     -
     - 4.0 (mean)
     - 10.4
     - mV
     - extracted
   * - Power
     - supply and reference, LO source excluded
     - 5.78
     - 6.58
     - 7.33
     - mW
     - extracted
   * - SSB noise figure
     - an estimate from .noise, source at 290 K
     - 7.3
     - 9.0
     - 11.3
     - dB
     - extracted
   * - Input third-order intercept
     - tones at 2.0 and 2.2 GHz, 200 MHz product, tt and ff_cold
     - -9.9
     - -9.7
     -
     - dBm
     - extracted, ``make linearity``
   * - Input 1 dB compression
     - 2.0 GHz, tt and ff_cold
     - -19.0
     - -18.6
     -
     - dBm
     - extracted, ``make linearity``
   * - Common-mode kick decay
     - 0.1 V under both RF legs, LO off and on
     - 41.5
     - 45.7
     - 48.5
     - dB
     - extracted
   * - IF kick decay
     - 20 fC into the quad's outputs, 3 to 5 ns after against the first 2 ns
     - 51.0
     - 59.5
     - 62.6
     - dB
     - extracted

The power row of the specification is judged at tt. The minimum and maximum power come from the same conversion runs at the other corners. The minimum of image rejection over the IF band is at ss_cold, 17.7 dB in the model, and the transistor run at the band edges reads 18.1 dB there.

The noise estimate takes the front end's noise at 2.0 GHz once and its noise at 1.2 GHz through the image conversion gain, and averages the quad and IF stage over 16 phases of the LO cycle. The former estimate, with the front end doubled and the quad at balance, reads 9.2 to 13.2 dB and bounds it from above.

.. list-table:: Gain across the IF band, at the trimmed code (extracted, ``make bandedge``; 400 MHz from the conversion bench)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - IF 300 MHz (dB)
     - IF 400 MHz (dB)
     - IF 500 MHz (dB)
   * - tt
     - 18.6
     - 17.2
     - 15.5
   * - ss_cold
     - 19.1
     - 17.4
     - 15.6
   * - ss_hot
     - 17.0
     - 15.1
     - 13.2
   * - ff_cold
     - 19.2
     - 18.2
     - 16.7

Model
-----

model/murmix.sv is a real-number SystemVerilog model for chip simulation. Its ports are rf_p, rf_n, lo_p and lo_n (the emfs of the 50 ohm sources, in volts), code (3 bits) and if_p, if_n (the IF about its bias, into 200 fF). It includes murmix_params.svh, which the model bench writes for a corner from the block runs of that corner: the transconductor's AC run, the notch network's AC run at every code, and a transient of the quad with the LO running, test currents at its sources and an RF tone. The equations are those of one side of the differential circuit:

- a second-order input network from the source emf to the pair, with its transconductance;
- the pair's current modulated at twice the LO, and its drain admittance with the input resonance seen through Cgd;
- the source node, with the quad's conductance and capacitance varying at twice the LO, and the notch branch of the selected code from its zero, Q and pole;
- the quad's output current as the source-node voltage times a commutation term at the LO;
- a second-order IF low-pass with the LO running, and a tanh limit at the output whose third-order term gives the intercept of the tt two-tone run.

The LO phase is taken from the LO emf and its slope, so the model expects a 0 dBm sine at 1.6 GHz. It has no noise, no DC operating point, no mismatch and no LO feedthrough. Its fixed step is 0.5 ps.

.. list-table:: Model against the transistors
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Model
     - Extracted
     - Command
   * - Conversion gain at tt
     - 16.98 dB
     - 17.21 dB
     - ``signoff run signoff/murmix.toml`` (row model_agreement)
   * - Conversion gain, worst corner (ss_hot)
     - 14.99 dB
     - 15.15 dB
     - ``make modelrecords``
   * - Image rejection, every code at every corner
     - within 0.78 dB
     -
     - ``make modelrecords``, ``make codesweep``
   * - Input third-order intercept at tt
     - -9.7 dBm
     - -9.7 dBm
     - ``make modelrecords``, ``make linearity``
   * - Input 1 dB compression at tt
     - -19.9 dBm
     - -18.6 dBm
     - ``make modelrecords``, ``make linearity``

The compression point is read by linear interpolation between the two levels around it in both. The model's best code differs from the transistors' at ff_cold only, by one code and 0.09 dB of rejection. The limit is the tt record's at every corner, so the model's intercept at the other corners is not taken from a transistor run.

Plots
-----

.. figure:: murmix_image_rejection.png

   Image rejection against IF frequency at every code, tt, with the trimmed code drawn bold (model, ``make modelrecords``).

.. figure:: murmix_gain.png

   Conversion gain against IF frequency at the trimmed code, LO fixed at 1.6 GHz (model, ``make modelrecords``).

.. figure:: murmix_s11.png

   S11 against frequency at the trimmed code, every corner (extracted, ``make s11curve``).

.. figure:: murmix_gm.png

   Transconductor layout (``make layout``).

.. figure:: murmix_quad.png

   Quad layout.

.. figure:: murmix_bleed.png

   Bleeder layout.

.. figure:: murmix_notch.png

   Notch network layout.

The plots are drawn by ``make plots`` from the records in build/records.
