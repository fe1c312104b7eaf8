Design notes
============

Each note gives a failure met while the circuit was brought up or drawn, its cause and its fix. Figures of the first cut are schematic figures with estimated wire loads. Later notes say whether a figure is schematic or extracted.

Input match
-----------

S11 was -3.9 dB at tt with the first coil values, Lg of 11 nH and Ls of 1 nH. The input capacitance is lower than budgeted (0.34 pF with the drain grounded for the 300 um pair, plus Miller), and the 4 pF DC block adds -20 ohm of reactance, so the input resonated well above 2.0 GHz. Lg was raised to 15 nH and Ls lowered to 0.8 nH, which gives -10.7 dB at tt and -9.5 dB at worst over every code and corner. The better match also raised image rejection at tt from 13.8 to 16.5 dB, because the input network now favours 2.0 GHz over 1.2 GHz.

IF bandwidth
------------

The first IF stage read 404 MHz at ss_hot against the 500 MHz row. A 500 ohm, 240 fF second section loaded the first pole, and the quad's drains, the wiring and the follower add about 160 fF to each load node. The second section was scaled up in impedance (about 1.2 kohm and 53 fF) and the load capacitor reduced to 130 fF, which gave 554 MHz at ss_hot while keeping about 7 dB more attenuation at 1.6 GHz than at 400 MHz. With the matched input described above it reads 586 MHz (``signoff sim signoff/murmix.toml ifband --corner ss_hot``).

Bank centre
-----------

With fixed end capacitors of 2.55 pF the trim chose code 0 at ss_hot, with its zero at 1196 MHz, so the bank had no room left below the image at cap high. The fixed end capacitors were reduced to 2.31 pF. The zeros now run from 1112 to 1310 MHz at tt, and the trim picks code 1 at the slow corners and code 6 at ff_cold.

Notch measurement
-----------------

The first trim took the branch impedance as the source-node voltage over the coil current. That leaves out the current through Cb, and near the pole it read a rising impedance instead of a peak. The trim now takes the ratio of the source-node voltage to the pair's gate-source voltage over 0.9 to 1.6 GHz, whose minimum is the notch seen by the quad, and it checks that every code step lowers the zero.

Slow settling after the LO starts
---------------------------------

The source nodes rise by about 0.22 V in common mode once the LO swings, and the step couples through the end capacitors onto ln_p and ln_n, which only their 5 kohm resistors hold (about 12 ns). The image line then drifted by 0.3 dB over 30 ns, and the power by 1.6 % over 60 ns. The transients now run for 60 ns, a record is read from the first period that lies, with every later one, within 0.1 dB of the last, and power is the mean over the same window.

Current share
-------------

ngspice's device currents under savecurrents are operating-point values in an AC run, so the first share bench printed the DC ratio at every code. The share bench now shorts the IF nodes for AC through sense sources, holds the quad in one state by current into its gates (the LO pins are AC coupled), and divides by gm times the pair's gate-source voltage.

ngspice
-------

A parameter named ln collides with the logarithm function, and pi is not defined in parameter expressions, so the coil parameters are lgate, lsrc and lnotch, and the coil's resistance uses a numeric constant. A control block read through .include loses its $ variables in plain ngspice, so the notch trim works only where the deck is read in whole, as signoff does. The pytest case reads the includes in the same way.

CPU time
--------

The first tt conversion run of the first cut took 7.8 s of CPU. With the core extracted, one 80 ns whole-circuit transient takes about 35 s of CPU, mostly because the extracted transconductor is simulated finger by finger. That is inside the budget of 2 CPU minutes. Each bench at one corner, CPU of signoff and ngspice together, measured with ``/usr/bin/time signoff sim CONFIG BENCH --corner C``:

=============  =========  ==============  =========
Bench          Corner     Netlist         CPU
=============  =========  ==============  =========
conversion     tt         extracted core  79 s
s11            tt         extracted core  12 s
cmkick         tt         extracted core  91 s
ifband         ss_hot     extracted core  162 s
codesweep      4 corners  extracted core  2445 s
model          tt         extracted core  152 s
lowave         tt         schematic       3.5 s
core_gm        tt         extracted       3.9 s
core_quad      tt         extracted       4.1 s
core_bleed     tt, 30 x   extracted       9.2 s
core_notch     tt         extracted       2.1 s
=============  =========  ==============  =========

The ifband figure is that of ``make ifcap30``, the same bench at the same corner on a patched copy. The model bench's time is that of its first version, measured with ``time``: about 80 s for the quad run, 80 s for the transistor conversion and a few seconds for the AC runs and Icarus. The whole ``.ci/run`` on a clean clone with an empty HOME (pytest, the layout build, then both configurations, with the model bench and its fault) took 11.1 minutes of wall time and 61 minutes of CPU on 8 cores. It was not run on 2 cores; from the CPU time it would take about 32 minutes there.

Trim target
-----------

The first trim took the code whose AC zero lay nearest the image. A transient sweep of all eight codes (``make codesweep``, schematic) found the best image rejection elsewhere: at code 1 at tt (17.1 dB, where the trim took code 3 at 16.6 dB), at code 0 at both slow corners, which is the edge of the bank, and at code 4 at ff_cold (15.8 against 15.4 dB). With the image tone alone the source nodes also carry a 2.0 GHz line, because the quad's commutation at twice the LO moves the image to 3.2 - 1.2 = 2.0 GHz, where the branch resonates the source nodes. A frozen-quad AC run cannot see that path. The short AC run was kept and aimed at the zero where the transient sweep finds the best rejection, 1.255 GHz on the schematic. On the extracted core the larger source-node capacitance moved that zero to about 1.23 GHz at every corner, and the target was moved with it. The extracted sweep puts the trimmed code within 0.07 dB of the best at every corner (see the records).

Bank range
----------

The best zero at the slow corners lay above the highest zero of the first bank (1.24 GHz). The bank was widened and recentred: end capacitors from 2.31 pF to one 29.4 um MIM a side (1.75 pF), bank units from 9.5, 13.4 and 19 um to 10, 14.1 and 20 um. With the switches widened by only 25 % the peak rejection fell by 0.5 dB at tt, because the switches' on-resistance now carries more of the branch current near the trimmed code. Doubling the switches to 20, 40 and 80 um recovered 0.25 dB at tt and 0.3 dB at ff_cold. The notch block's own rows (notch_top and notch_bottom) then showed the lowest zero at ff_cold 3 MHz short of its bound with 29 um end capacitors, and the extraction moved every zero down by about 3 %. The end capacitors were set on the extracted notch, so that the bank reaches more than one 3 % step beyond the target both ways at every corner.

End-capacitor slip absorbed by the bank
---------------------------------------

The planned circuit fault enters one end capacitor's fixed MIM at a tenth of its area. With the widened bank the trim moves to code 7 at tt and ff_cold and code 6 at the slow corners, and image rejection stays at 12.7 to 14.0 dB, above its 10 dB limit. At ff_cold the faulty circuit's image line still drifts by 0.12 dB in the last 10 ns of 80, so that run gives no figure at all. The design was not narrowed to make the fault visible there. The slip is caught by the project's trim_range row on the whole circuit, read from the short AC trim of the s11 bench (the trim reaches the edge of the bank), and by notch_bottom on the drawn notch, and the image_rejection entry stays listed as a miss. The first AC sweeps ended at 1.6 and 1.7 GHz, so with the slip the trim and the notch bench found no zero at all and stopped with an error. Both now sweep to 2.2 GHz, and the misplaced zeros are measured.

LO coupling in the drawn quad
-----------------------------

With the quad extracted, the 1.6 GHz line at the IF output rose from 56 to 43 dB below the 400 MHz line at tt. The gate tracks ran in the order gl_p, gl_n above the switch row and gl_n, gl_p below it, so o_p lay next to gl_p and o_n next to gl_n, and the LO reached the outputs differentially (1.47 fF of net coupling). The tracks now run in the same order on both sides, so both outputs see the same gate next to them. The net coupling fell to 0.44 fF and the margin returned to 52 dB.

Input match after extraction
----------------------------

With the transconductor extracted, S11 at tt rose from -11.4 to -8.9 dB and gain fell by 1.1 dB. The DC blocks' bottom plates and the gate wiring put about 50 fF from each gate to ground, which moves the input resonance. Placing the bottom plates on the RF side did not help. The off-core gate coil was lowered from 15 to 13.5 nH, which gives -14 dB at the slow corners and -11 to -12 dB at tt and ff_cold.

MIM capacitance in the extraction
---------------------------------

Magic's extraction rules for the kit count the metal 4 over metal 3 overlap across every MIM, although the top plate lies between them, and add about 0.09 fF/um2 in parallel with each capacitor, 4.5 % of its value. The extracted netlists keep it. It moves the notch zeros down by about 2 % and adds to the DC blocks and the foot capacitor, where it is harmless. The bank is centred on the extracted notch and keeps more than 3 % of range beyond the target both ways, which also covers the case where silicon lacks this capacitance.

Settling at the edge codes
--------------------------

At ff_cold the code sweep's image line at code 7 moved by 0.107 dB between the periods ending at 50 and 60 ns, and the sweep's reader refused it. The coil terminals settle through their resistors and the whole end capacitance, which is largest at code 7. Every transient bench now runs for 80 ns and compares the periods ending at 70 and 80 ns. With the planted end-capacitor slip the trim takes code 7 at ff_cold and the image line still moves by 0.12 dB between those periods. Its cause was not traced.

ngspice cutout
--------------

``set cut-tstart=...`` is accepted and ignored by ``cutout``, which then copies the whole plot, so the early period would have been the last one again and no record could fail to settle. ``cutout`` reads vectors of the plot: ``let cut-tstart = 64n``. A window that starts at the record's first point gives no whole period ("wavelength longer than time span"), so each window starts 1 ns before its period.

Model: the translated image
---------------------------

The first model took the quad's conversion from test currents injected at the source nodes with the LO running, and nothing else. Against the transistor code sweep at tt it read image rejection 1.4 dB low at code 1 and 1.2 dB high at code 7, and its best code was 4 where the transistors' is 3. The pair's drain current is itself modulated at twice the LO, by about a tenth of its Norton current at 1.4 and 2.2 GHz, most likely through the common-mode swing of the source nodes at that rate, which are the pair's drains. That path moves image current to 2.0 GHz without passing the notch. The quad run now also drives an RF tone at 1.4 GHz (run 1200) and 2.2 GHz (run 2000) with ammeters at the pair's drains, and the model carries the modulation of the pair's Norton current, m - j w n, from those two tones. The figures of both models here come from the block runs of ``signoff sim signoff/murmix.toml model --corner tt``, the first with m and n set to zero.

Model: the IF stage at balance
------------------------------

An AC run of the IF stage with the quad at balance read the transimpedance at 400 MHz 1.9 dB below the value seen with the LO running (603 against 753 ohm at tt, the ac and quad runs of ``make modelrecords``). At balance both switches of a side conduct and load the drains through each other. The IF response is therefore fitted to the six IF lines of the quad run, where the LO runs as in the circuit.

Model: the pair's output admittance
-----------------------------------

A constant conductance and capacitance for the pair's drains, taken at 2.0 GHz, would put about 0.3 pF too much on the node at 1.2 GHz (the pair's AC run at tt reads 0.69 pF at 2.0 GHz and 0.40 pF at 1.2 GHz). The pair's drain admittance carries the input resonance through Cgd, so the model fits it with a conductance, a capacitance and one resonance (2.2 GHz, Q of 2.2 at tt), within 0.3 dB from 0.8 to 2.9 GHz. A physical fit of the gate network (source, coils, Cin, Cgs, Cgd) to both two-port terms missed by about 1 dB and was dropped.

Model: the notch fit
--------------------

The notch branch as an end capacitor with a parallel loss and a tank of capacitance and coil missed the notch's own AC run by up to 0.95 dB near the pole. A loss across the tank (the coil terminals' resistors and the switches) brought the fit within 0.12 dB at every code at tt.

Model: start-up file and include path
-------------------------------------

Block runs started by hand, outside signoff, read the kit without signoff's start-up file (ngbehavior=hsa) and gave a transconductance about 4.5 % low. The model bench runs inside signoff's environment, and every model figure in these documents comes from it. A stale murmix_params.svh in the shell's folder was also taken by iverilog ahead of the run's own, so the model is compiled in the run folder.

Model: read windows
-------------------

The model's testbench first chose its read windows by comparing times, which could add one sample to a window. The leakage of the 400 MHz line then moved the 200 MHz third-order product by 0.15 dB between windows, and the testbench refused the run. Windows are now whole numbers of steps.

Image rejection redesign
========================

The notes below come from the redesign for more image rejection. Unless a note says otherwise, a sized variant was run from a copy of the project with the sizes edited, as ``signoff sim signoff/murmix.toml codesweep --corner C --schematic`` (best code of the transient sweep), and the figures are schematic.

Rejection held by the branch's loss at RF
-----------------------------------------

The plan's last sizing (switches of 16 um, 0.6 mA of bleed, a 6 nH coil with its capacitors scaled by 4/3, a 580 ohm load) read 19.3 dB at tt, and a 5 nH coil with 12 um switches read 20.4 dB, against the 20 dB target. A current budget at tt, with ammeters at the pins of the pair, quad, notch and bleeders and the quad held in one state as in the share bench, showed why the gains were small. At 2.0 GHz the branch draws 4.3 mS a side of conductance, as much as the quad's 5.7 mS, because a coil of Q 8 near its pole is a loss of about 1 / (Q w L/2) a side. The quad then takes only -5.3 dB of the pair's RF current. With the branch's loss at the image near R_n and its loss at RF near 1 / (Q w L/2), rejection goes as 1 / (1 + u) and the quad's RF share as u / (1 + u), where u is the quad's conductance times w L/2 times Q. For a coil of Q 8 the two trade against each other whatever the coil, so rejection is bought with RF share, and so with gain and noise.

The design takes the rejection. A 4 nH coil with every branch capacitor doubled and 8 um switches read 21.1 dB at tt on the schematic, and the drawn core reads 20.0 to 21.5 dB at the four corners (``make codesweep``, extracted). The quad's share of the RF current fell from -3.2 dB to about -8 dB (``make share``).

Variants that did not help
--------------------------

- Bank switches twice as wide as their capacitors' scaling lowered rejection at tt by 0.4 dB and gain by 1.4 dB. The junctions on the coil side load ln_p and ln_n, which moves the pole down.
- Raising the source nodes by a longer replica resistor in the bias (0.22 V to 0.32 and 0.43 V above the pair's source) left rejection at 19.9 dB, so the pair's modulation at twice the LO through its drain voltage does not limit it.
- A smaller pole capacitor, with the end capacitors enlarged to hold the zero, raised the image share and lowered the RF share by about as much. The current budget showed the branch slightly capacitive at 2.0 GHz, so the pole with the ln-node junctions lies just below 2.0 GHz, but no net gain followed from raising it. Cb stays twice the first design's.

Bank units four times too large
-------------------------------

The first doubled bank was entered in 20 um units (0.8 pF) where 14.14 um units (0.4 pF) double the first bank. The zeros then spread from 1.02 to 1.47 GHz at tt with steps near 5 %, and rejection at the slow corners fell by 0.5 dB. The bank is in 14.14 um units, one for bit 0, two for bit 1 and four for bit 2.

IF load against headroom
------------------------

The load sized for gain costs headroom at the slow corners, where the switches' drains fall towards triode. With 0.47 mA of bleed, raising the load from about 690 to 1000 ohm (res_high_po lengths 5.0 to 7.2 um) raised gain at tt from 15.6 to 16.7 dB but dropped it at ss_hot from 12.7 to 8.1 dB. More bleed lowers the quad's DC current and so the drop across the load. With 0.65 mA of bleed and a load of about 870 ohm, gain rose by 0.7 to 1.4 dB and rejection by 0.4 to 0.8 dB at every corner, extracted, with the quad's DC still 1.64 times the RF peak at ff_cold.

Quad current at ff_cold
-----------------------

With 0.555 mA of bleed the quad's DC current was 1.40 times the pair's RF current peak at ff_cold (``make lowave``, schematic), short of the 1.5 that keeps it from cutting off on the tone's troughs. The bleed was lowered to 0.47 mA, which gave 1.55 on the schematic. The drawn core then read 2.14 with the same netlists extracted, because the extracted input network passes about 23 % less RF current into the pair. The quad-current row judges the extracted core, and the bleed was raised to 0.65 mA on that figure.

The first reading of the quad-current bench was negative. The ammeter between x and the quad's source pin reads the quad's current as flowing out of the quad, and the bench now takes its sign into account.

Cascode headroom
----------------

The first cascodes were 20 um wide, biased by a replica pfet over a resistor into an nfet sink. An operating-point run at every corner (``signoff sim signoff/murmix.toml headroom --corner tt,ss_cold,ss_hot,ff_cold --schematic``) showed the bleeders only 7 mV out of triode at ss_cold and 9 mV at ss_hot. The narrow cascode needs 1.2 to 1.3 V of source-gate voltage there, partly from its body effect, so its gate must sit near 0.1 V to leave the bleeder 0.35 V, and the nfet sink that set the bias current fell into triode. A longer resistor did not help. The cascodes are now 40 um wide, and their gate comes from a replica over a 5:1 resistor divider to vss, which needs no headroom below the gate. The bleeders then keep 107 mV beyond their saturation voltage at ss_cold (165 mV at ss_hot, 320 mV at tt) and the cascodes at least 0.42 V at every corner, on the schematic.

Gate coil
---------

The narrow quad raises the source nodes' impedance, and with it the Miller term at the pair's gates. The gate and degeneration coils were swept on the drawn core (``signoff sim signoff/murmix.toml s11 --corner tt,ss_cold,ss_hot,ff_cold`` with lgate and lsrc edited). The worst S11 over all codes and corners and the rejection at ss_cold were:

=========  =========  ===============  ====================
Lg         Ls         worst S11        rejection, ss_cold
=========  =========  ===============  ====================
13.5 nH    0.8 nH     -8.8 dB          20.0 dB
14 nH      0.9 nH     -10.9 dB         19.7 dB
14 nH      1.0 nH     -11.4 dB         19.6 dB
14.5 nH    1.0 nH     -9.8 dB
15.5 nH    0.8 nH     -6.9 dB
=========  =========  ===============  ====================

The coils stay at 13.5 and 0.8 nH, which keep rejection above 20 dB at ss_cold. S11 at the trimmed code is at most -12 dB at every corner, and the worst code (code 0 at ff_cold) misses the -10 dB target.

LO feedthrough with the narrow quad
-----------------------------------

With the sinks at l = 1 the worst of 30 samples read 31.4 dB on the schematic and 31.7 dB extracted, and the 300-sample record 29.1 dB, three samples below the 30 dB row. The commutated DC imbalance is as before, but the quad now takes about 5 dB less of the RF current, so the wanted line falls and the LO line does not. Switches of 16 um at l = 0.3 gained only 1 dB, and the same sample stayed the worst, so the switches were not the cause. The sinks' current mismatch, about 3 uA sigma, was: at l = 2 and w = 750 the worst of 30 rose to 37.5 dB on the schematic. The drawn core reads 32.2 dB over 30 samples and 35.6 dB over 300 on the schematic.

Targets missed
--------------

The gain, noise, LO feedthrough and S11 targets are missed, each after the attempts below (figures extracted unless marked):

- Gain of 17 to 20 dB: a larger IF load (headroom, see above), 10 and 12 um switches (+1.1 and +1.7 dB at tt on the schematic, with 0.6 and 0.9 dB less rejection), and 0.65 mA of bleed with an 870 ohm load (+0.7 to +1.4 dB, kept). Best: 15.2 dB at tt, 12.4 dB at ss_hot.
- Noise estimate of at most 11 dB: the same three designs read 11.7 to 14.7, 12.0 to 14.0 and 11.5 to 14.1 dB. The IF stage's share of the noise is 74 to 87 %, referred through the lower gain. Best: 11.5 dB at ff_cold, 12.1 dB at tt, 14.1 dB at ss_hot; the 12 dB stretch row is missed at three corners.
- LO feedthrough of at least 33 dB over 30 samples: sinks at l = 1 (31.7 dB), switches of 16 um at l = 0.3 (32.4 dB, schematic), sinks at l = 2 (32.2 dB, kept).
- S11 of at most -10 dB at every code: see the gate coil above; 14 nH and 0.9 nH meet it (-10.9 dB) but take rejection at ss_cold below 20 dB.

Each follows from the quad's smaller RF share, which is what the rejection is bought with.

Two recorded runs failed
------------------------

``make ifcap30`` reads 488 MHz at ss_hot with the IF low-pass capacitor 30 % larger, below the 500 MHz row, where the first design read 604 MHz. The load was raised for gain and its capacitor cut to keep 552 MHz as drawn, and the second pole was left as it was. ``make linearity`` at ff_cold was refused by the two-tone reader, because the 200 MHz product moved by 0.149 dB between the periods ending at 70 and 80 ns at -40 dBm. Its cause was not traced, and a longer run was not tried.

Noise with the rejection kept
=============================

The notes below come from the step that brought the noise estimate back under 12 dB. Unless a note says otherwise, a sized variant was run from a copy of the project with the sizes edited, as ``signoff sim signoff/murmix.toml noise --corner C --schematic``, and the figures are schematic. That bench also prints the gain and image rejection of its own transients at the trimmed code.

The estimate counted the front end twice
----------------------------------------

The noise bench took twice the front end's noise factor for the image band, and the quad and IF stage at balance. The front end's noise at 1.2 GHz takes the image tone's path, so it falls by the same 21 to 23 dB as the image, and the switches are noisiest at balance. The bench now runs a second .noise of the front end at 1.2 GHz, scaled by the image conversion gain of its own transients, and averages the quad and IF stage over 16 phases of the LO cycle. On the redesigned core (extracted) the estimate fell from 12.08 to 10.52 dB at tt and from 14.13 to 12.28 dB at ss_hot. The image band's term is 0.3 % of the total, and the stage at balance is 1.32 to 1.47 times its mean over the cycle.

Two faults of that first form were then found and fixed. ngspice runs the RF source at the corner's temperature, and a noise figure takes it at 290 K, so the figure read about 0.9 dB low at 85 C and high at -20 C. The reader now scales every part but the source's own by the ratio of the two temperatures. The phases were held by a fixed 45 uA, which is the LO peak only where the bias resistors are 10 kohm (11.4 kohm at ss_hot, where the gates were held at 0.51 V for a 0.435 V peak). The bench now measures the gates' LO peak in its wanted transient and the bias resistors at the corner, and sizes the hold from both. The trial figures below were taken with the first form, and the final figures with the second. On the redesigned core the second form gives 10.66, 10.57, 13.34 and 9.21 dB at tt, ss_cold, ss_hot and ff_cold (the bench of this step run on that design's commit).

Where the noise came from
-------------------------

On the redesigned core (extracted, first form of the estimate) the shares of the total at ss_hot were: the switches' channel noise 28 %, the RC resistor ahead of the followers 24 %, the switches' flicker noise 13 %, the loads 8 %, the followers 7 %, their sinks 7 % and the front end about 12 %. At tt the switches' flicker noise was 21 % and the RC resistor 19 %. Even with the quad fully switched, the on switch's channel noise reached the output through the end capacitors, which hold the source nodes near 160 ohm differential at 400 MHz. The levers were taken in that order: the noise that does not pass through the gain, the gain's spread, and the RC last.

The gain's spread
-----------------

Extracted, the redesigned core gave 15.19 dB at tt and 12.37 dB at ss_hot. At ss_hot with the supply at 1.8 V it gave 13.37 dB, and at 27 C 13.42 dB. The transconductor alone (core_gm) loses 0.74 dB from tt to ss_hot. So about 1 dB of the 2.8 dB was the switches' headroom at the LO peak and the rest temperature and process. The operating point with the quad held at the LO peak (``make headroom``) showed why: at ss_hot the on switch kept only 48 mV beyond saturation, with 0.53 V dropped across its load. The IF nodes' DC drop at ss_hot was given a budget of 0.47 V, and every lever for the hot corner was judged on the switches' margin at the LO peak.

Trials
------

Each trial is given as gain, then noise, at tt and at ss_hot, against 17.06 and 9.15 dB at tt and 14.16 and 10.82 dB at ss_hot for the redesigned core.

- Switches of 16 um at l = 0.3, the same ratio at twice the length: 18.63 and 8.45 dB at tt, 14.56 and 10.64 dB at ss_hot, with 0.3 to 0.45 dB less rejection. The flicker noise fell to a quarter, and the gain rose at tt, so the worst sample's LO line over 30 samples rose from 36.6 to 37.8 dB. Kept.
- With those switches, the load 8 % lower (about 800 ohm): 18.15 and 8.57 dB at tt, 14.75 and 10.54 dB at ss_hot.
- The LO common mode 0.05 and 0.1 V lower on top of that: ss_hot gained 0.21 and 0.47 dB of gain and 0.10 and 0.21 dB of noise. The pair then keeps 0.13 V beyond saturation at ss_hot at balance. Kept at about 0.08 V.
- 10 % more bleed: 0.30 dB of gain and 0.11 dB of noise at ss_hot, but it breaks the quad-current row at ff_cold. Not kept.
- A capacitive divider at the switches' gates, to 0.75 of the LO swing: 0.72 dB of gain and 0.25 dB of noise at ss_hot before the IF stage below, and nothing once the IF stage was changed. Not kept.
- The RC ahead of the followers at half its resistance and twice its capacitance: 0.63 dB less noise at ss_hot, but an IF bandwidth of 497 MHz there. The load capacitor removed brought it to 544 MHz. A third of the resistance with three times the capacitance read 489 MHz.
- A capacitor of 85 fF from each follower's output back to its load node, in place of the load capacitor: the followers bootstrap the load node, and the two poles turn complex. The bandwidth rose to 549 MHz and the gain at ss_hot by 0.8 dB, but the 30 % larger capacitor read 463 MHz.
- With the RC's capacitor at 72 fF, the bandwidth at ss_hot was 663 MHz (572 MHz with the capacitor 30 % larger). That margin bought the load back down to about 750 ohm: 17.91 and 8.39 dB at tt, 15.84 and 9.76 dB at ss_hot, 707 MHz, and 38.4 dB for the worst LO sample. Kept.

Extracted with the 16 um switches and the second form of the estimate, the noise was 9.70, 9.07, 12.14 and 7.83 dB at tt, ss_cold, ss_hot and ff_cold, so ss_hot still missed by 0.14 dB. Three more levers were weighed at ss_hot (second form, schematic, against 10.67 dB): the RC at a third of the first cut's resistance gave 0.23 dB, followers twice as wide 0.08 dB with 0.26 dB less gain, and switches of 20 um at l = 0.3 a further 0.46 dB and 0.88 dB of gain, for 0.18 dB less rejection at ss_hot and 0.25 dB at ss_cold. The rejection keeps 20 dB at every corner with the wider switches, so the trade stops there. The RC and the wider switches were kept, and the followers left as they were.

The wider switches took more of the pair's RF current at ff_cold, where the quad's DC current fell to 1.51 times its RF peak against the row's 1.5. The pfet reference was widened by 5 %, so the bleed is about 0.62 mA a side, and the ratio is 1.58.

The noise estimate now reads 9.00, 8.38, 11.30 and 7.29 dB at tt, ss_cold, ss_hot and ff_cold, extracted (``signoff sim signoff/murmix.toml noise --corner C``). The gain is 17.21, 17.40, 15.15 and 18.23 dB, so the spread between tt and ss_hot is 2.06 dB against the 1.4 dB target. What is left of it is the transconductor's own loss at 85 C and the switches' conductance at ss, which no sizing here moved.

The new bleed moved the LO feedthrough and the IF figures by little: over 30 samples at tt the worst LO line is 34.8 dB, and the IF bandwidth at ss_hot 725 MHz (``signoff sim signoff/murmix.toml loleak --corner tt`` and ``ifband --corner ss_hot``).

Two-tone run at ff_cold
-----------------------

On the redesigned core the two-tone reader refused the ff_cold run, because the 200 MHz product moved by 0.149 dB between the periods ending at 70 and 80 ns at -40 dBm. On this core the same run settles (0.010 dB) and gives an intercept of -9.9 dBm (``make linearity``). The cause of the earlier drift was not traced, and no longer run was tried on the old core.

CI time
-------

With the noise bench's 16 phases, its second front-end run and the IF stability bench, ``.ci/run`` on a clean clone with an empty HOME took 16.3 minutes of wall time and 108 minutes of CPU on 8 cores. It was not run on 2 cores; from the CPU time it would take about 55 minutes there. ``make sim`` on a fresh clone took 1.8 minutes.

IF stage review
---------------

An independent review of the bootstrapped IF stage (design review, I1 to I3) showed that the first if_stability row would have passed a loop ringing with a Q of 15 and a steady oscillation present in both runs. The late window was moved to 3 to 5 ns after the kick, the runs without the kick are now checked at rest, and the reader got its tests.

Start-up search
===============

The search's blocks were brought up on the schematic at the four corners, each alone first (benches detect, decide_hold, decide and inject), then in the whole circuit with the sequencer's RTL in the loop (bench search).

One Icarus run a process
------------------------

ngspice's d_cosim starts the Icarus runtime once in a process, and a second analysis in the same process does not run the sequencer again. Every bench that runs more than one analysis therefore includes an idle view of the sequencer (benches/idle.sp: the code pins pass to the notch, every control net low), and the search is a command bench whose trim, search and conversion runs are separate ngspice processes.

Second harmonic of the injected tone
------------------------------------

The first injector ran its plates at 53 % and 46 % duty at tt, because its input NAND rose in 53 ps and fell in 32 ps. The plates are driven as exact complements, so a duty error becomes a second harmonic of the differential drive, here at -21 dBc. The 2.4 GHz harmonic mixes with the LO to 800 MHz at the IF, and there it gave a line of 30 mV against the 17 mV line at 400 MHz that the detector is meant to read, which moved the detector's lowest reading toward code 7. Balancing the NAND's edges by size brought the 800 MHz line to 0.04 mV at tt, but it was still 13.3 mV at ss_cold against an 18.4 mV line at 400 MHz, where the 1.8 V tone drives a 1.62 V supply and the NAND's edges part again. The tone now reaches the NAND through a 20 fF capacitor, and a slow loop sets the bias of that node: each plate is low-pass filtered, and a small amplifier integrates the difference of the two plate averages into the NAND's input bias. Both plate chains are the same circuit, so equal averages leave no second harmonic in their difference. The 800 MHz line is now 1.0, 1.4, 1.9 and 0.6 % of the 400 MHz line at tt, ss_cold, ss_hot and ff_cold (``signoff sim signoff/murmix.toml inject --corner C --schematic``). The loop settles in about 40 ns at tt and 60 ns at ss_cold, within the sequencer's warm-up. Its first form settled 8 mV off balance through the amplifier's finite gain, and turned plate ripple into an offset with one light filter, so the NAND's input was resized toward the amplifier's balance point and a second RC section was added. A faster loop rang, and a series resistor in the integrator fixed it.

Two other drives were tried on the schematic at tt and not kept. An AC-coupled pair of current-mode stages, whose first pair switches at the tone's own mean, kept the second harmonic at 1.2 % of the fundamental, but its 0.6 V swing needed 80 fF coupling capacitors, and with tone_en low they and the junctions behind them cost 5 dB of S11 at ff_cold on the extracted core (-13.3 to -8.3 dB at the trimmed code). A transmission gate from the tone pin straight to a plate gave 10 %, from the gate's uneven resistance over the swing.

Decision threshold
------------------

The first decision block needed the live input 4.6 mV below the hold before both compares said lower, with no mismatch at all (``signoff sim signoff/murmix.toml decide --corner tt --schematic``). The latch's NAND inputs loaded the comparator's outputs with a capacitance that depends on the latch state, which gave the comparator a few mV of hysteresis. The swap switches also left the comparator's inputs almost floating while it evaluated, so the pair's falling drains pulled the stronger gate down through its overlap capacitance. Each comparator output now drives the latch through two matched inverters, each input sits on its own 0.5 pF capacitor while the comparator evaluates, and the swap switches conduct only while the comparator is in reset. The nominal threshold is now within 0.22 mV at every corner, and the worst of 30 mismatch samples at tt is 3.23 mV against the 5 mV row.

With the wider followers on the first cut's 23 kohm loads the hold moved by 1.97 mV over the 16 swaps at ss_cold, with an 18.9 mV pedestal, because the followers were still slewing at the first sample, 8 ns after det_en rose, and dragged the hold through their gate capacitance. The loads were halved, so the followers start within the first sample (0.069 mV of movement at ss_cold), for 186 uA at tt against 97 uA.

Detector gain
-------------

The first detector gave 4.5 mV for each dB of residual at tt against the 20 mV needed (``signoff sim signoff/murmix.toml detect --corner tt --schematic``). Its three stages gained 2.0, 2.9 and 2.4 at 400 MHz, about 13 in all, because short-channel output conductance at l = 0.15 cut each stage's gain and the bias did not track the load resistors. The stages now use l = 0.2 on a constant-gm bias whose diode matches their inputs in length and current density, a fourth stage was added, and each of the last three stages drives a rectifier cell, so the summed current reads roughly in dB. Four DC-coupled stages then saturated on mismatch offsets with no input at all, so the later stages are AC coupled. The slope over 10 to 35 mV is now 36.1, 22.0, 30.9 and 38.3 mV/dB at tt, ss_cold, ss_hot and ff_cold, with 0.1 dB settling in 22.5 to 33.8 ns.

The first cut's start-up pull-up, a pfet 20 um long, has no valid model at the ss corner (ngspice stops on a negative pclm), so the pull-up is 4 um long.

Four mismatch samples at tt, run by hand on the schematic, kept the slope above 29 mV/dB but moved the reading at 10 mV from 0.15 to 0.44 V and at 35 mV up to 0.93 V. The reading is an amplified difference of two currents of about 65 uA, so a 1 % error in a mirror or cell moves it by tens of mV. An offset common to every code leaves their ranking alone, but it eats the headroom of the decision block's followers, and it stays an open item.

Detector start-up against the first held reading
------------------------------------------------

With the sequencer's warm-up at 4 clocks the first reading is held 120 ns after det_en rises. The first detector had not started by then at ss_cold, so the held reading of the pins' code was 94.8 mV against 212 to 271 mV for the others, and the search kept the pins' code, four codes from the trim (``signoff sim signoff/murmix.toml search --corner ss_cold``, extracted). The present detector starts within 79 to 133 ns of a 100 ps det_en edge (``signoff sim signoff/murmix.toml detect --corner C --schematic``, figure startup_ns), and the injector's duty loop within 60 ns, so the warm-up is 8 clocks, and the first reading is held 200 ns after det_en.

Detector start-up from a supply ramp
------------------------------------

The detector's offset reference (XMr1 to XMr4 over XRr) first shared the constant-gm reference's kick, which bias_n releases. On a slow supply ramp with det_en high, bias_n comes up at 0.9 to 1.0 V of supply and releases the kick, but the offset reference cannot conduct below about 1.3 V, and nothing started it later. With a slow det_en on a settled supply, XMo3 still held bias_r up when the kick was released. The stuck reference carries no current, so the 65 uA that it should take off the mirror stays in det. The detect_start bench (detector alone, no input, supply from 0 over 1 ns and 5 us with det_en following, det_en rising in 100 ps at 1.0, 1.3 and 1.5 V of the 5 us ramp, det_en over 1 us on a settled supply) read the former circuit's supply current 70.4, 66.5, 52.9 and 77.5 % above its operating point, and det 630, 437, 548 and 678 mV above, at tt, ss_cold, ss_hot and ff_cold (``signoff sim signoff/murmix.toml detect_start --corner C``, schematic). Each of those searches would have read every code 0.44 to 0.68 V high.

The first fix gave the offset reference its own kick node, pulling bias_r down and released by an nfet on sense. A strong pull-down clamped bias_r next to sense and latched at tt. A weak one latched at ss_cold in the operating point itself, with det at 0 against 48.7 mV, because at ss_cold the reference runs with XMr1 off and sense at 0.43 V, below an nfet threshold. The bench passed that circuit, since every case agreed with the latched operating point, and the fault was seen only against the former circuit's operating point.

The kick now drives loop (XMk4), and its gate kick_r is pulled low by a weak nfet while det_en is high and pulled back high by XMk5, a copy of XMr3. XMr3 carries only the current that XMr2 takes into XRr, so the kick holds until the reference carries its own current, at any supply and however slowly det_en rises. Every case now ends within 0.00004 % and 0.0001 mV of the operating point at every corner, and the detector's operating point, slope, settling and off current are unchanged to the printed digits. The pull-down costs 3.8 to 12.5 uA of supply, under half of the copy's current at every corner. At 20 um long instead of 8 it failed to converge from zero at the ss corners.

The injector without a tone
---------------------------

With tone_en high and the tone pin held low, the duty loop and the NAND formed an oscillator at about 90 MHz: an AC-coupled input with no edges settles to its bias, and the loop pushed that bias onto the NAND's switching point, where the plates toggled rail to rail and the detector read the result. A search with no tone then ended on code 0 on the schematic and code 1 extracted, where it should keep the pins' code 7 (``make modes``). The NAND's input bias now comes from a divider at about 0.36 vdd, below the switching point, and the loop can only pull it down through a small current-limited sink, so a still input rests on the low side. The no-tone line at the IF is now 135 dB or more below the tone's line at every corner. The duty correction lost some of its reach, and the 800 MHz line is now 0.2, 4.0, 5.7 and 2.3 % of the 400 MHz line at tt, ss_cold, ss_hot and ff_cold, against 1.0, 1.4, 1.9 and 0.6 % before (``signoff sim signoff/murmix.toml inject --corner C --schematic``).

Settle count
------------

The first code-step record read the detector against a 1 mV band from 150 ns after power-up, and gave up to 200 ns at ff_cold. Much of that was the start-up of the detector and the duty loop, and the rest the detector's ripple at 800 MHz, 3.1 mV peak to peak at ff_cold, which a band of 1 mV read as unsettled. The record now steps the code 390 ns after power-up and reads the detector only at the falling clock edges where the comparator decides, which is what the search sees. It gives 8 clocks, set by a bit-0 step at ff_cold (``make codestep``), so the search took 83 to 97 clocks from the release of reset, before the tone check below added 12.

Path of the compiled sequencer
------------------------------

The first ``.ci/run`` with the settle count of 8 ran from a folder whose name held capital letters, and ngspice lowercased the path in the d_cosim model's sim_args, so Icarus could not open the compiled sequencer. At three corners the search transient then ran its whole 2.2 us with no logic, about 30 minutes of CPU each, and failed for want of done. At ss_cold the ngspice process stopped after its operating point in a futex wait with the Icarus thread and used no CPU for 18 minutes, until it was ended by hand. The search bench now copies the compiled file into the folder where its deck runs, and the model names it there without a path. The mode-change record includes the same view but is run by signoff in a folder of its own, where no compiled file is placed, so ``make modes`` could not run until it got the same copy step; it is now a command bench that copies the file beside each case's deck.

Detector record with the tone injected
---------------------------------------

The detector record first ran the injected tone with the rig's -30 dBm RF tone still on, since a parameter given on the command line does not reach a source that another parameter sets. The deck now turns the RF source off itself when the tone is injected.

Time step of the search bench
-----------------------------

The search transient took about 30 minutes of CPU a corner extracted, and held CI near an hour. Its time step was not set by the circuit: once a code model is in the circuit (here the sequencer's d_cosim and its bridges), ngspice cuts the step control's trtol from its default of 7 to 1 for the whole circuit, so every analog node was held to a seventh of the truncation error that the other benches allow. Over the first 40 ns at tt, extracted, the run took 5834 time points with trtol at 1 and a 10 ps limit, and 2912 with trtol back at 7 and a 20 ps limit (31 steps a LO period), 2.4 times fewer; the KLU solver took another fifth off the time of each point. The search, mode-change and detector benches now set trtol back to 7 with ngspice's xtrtol variable and use KLU. The code-step record, which has no code model, already ran at 7. On the whole search bench at tt, extracted, the CPU time fell from 2233 s to 1060 s (``signoff sim signoff/murmix.toml search --corner tt``, before and after). Both runs found the trimmed code 3 in 89 clocks; the readings moved by -8.6 to +4.8 mV between them, and the gap between the two lowest codes, 3 and 4, was 4.0 mV at trtol 1 and 6.7 mV at 7. With this step control, the trimmed code's conversion run beside the search transient, the tone check below and the drawn core's configuration run beside the whole circuit's, ``.ci/run`` on a clean clone took 38 minutes on 8 cores, against 55 before and the 30 that CI aims at; the search bench remains its long pole (open items).

Search time-out
---------------

The first ``.ci/run`` after the detector's start-up change stopped the search transient at every corner on the bench's own guard of 40 minutes, so the three search rows gave no value. The machine, not the circuit, had changed. The same search deck at tt, core extracted, took 143467 time points and 2097 s of CPU with the present detector and 143466 points and 2138 s with the former one, run side by side on one machine, against 1060 s on the machine of the earlier records. Both found code 3 with done at 2006.1 ns and read every code within 0.01 mV of each other. The guard only has to catch a hung run, so it is now 90 minutes, and the bench's own limit in signoff 120 minutes. With these, ``.ci/run`` on a clean clone passed in 102 minutes on that machine, with 2681 to 3764 s of CPU for the search bench at each corner (open items).

Search with no tone
-------------------

With the present injector at rest, the mode-change record's search with the tone pin held low ended on code 3 with done high, not on the pins' code 7, and done rose after 1926 ns, which means that every one of the seven visits replaced the held code (``make modes``, core extracted). With no tone the detector reads the same at every code: 22.48 mV at codes 0 and 1 in the detector bench, and 22.60 to 22.61 mV at each compare of the search, where the hold sat at 22.16 to 22.17 mV and the two followers' outputs 0.016 to 0.023 mV apart. The swapped compares cancel the comparator's offset, but not a bias of the whole decision path, and at a flat input that bias said lower in both compares every time. The plan's reasoning, that the pins' code is held first and a flat response leaves it, holds only while the bias of the decision leans the other way, which mismatch can give either sign (its decision error spans -3.2 to +1.0 mV over 30 samples at tt).

The sequencer now checks for the tone before it searches. The detector starts with the tone off, and the hold takes that baseline. The tone then starts, and the pins' code with the tone is compared with the baseline twice with the inputs swapped. If both compares say lower there is no tone, and the search ends on the pins' code with done high. If the bias leans the other way the check passes, but then no visit can replace the pins' code, since a visit needs both compares to say lower; so the pins' code stays for either sign of the bias. With the tone every code reads at least 237 mV above the baseline (ss_hot, ``signoff sim signoff/murmix.toml search --corner tt,ss_cold,ss_hot,ff_cold``, extracted), far beyond any bias. The check costs 12 clocks, so a search takes 95 to 109 clocks. With it the no-tone case keeps code 7 and ends on rising edge 23 (``make modes``), and the searches at the four corners find the same codes as before.
