Design notes
============

Each note gives a failure met while the first-cut circuit was brought up, its cause and its fix. Figures are schematic figures with estimated wire loads.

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

The first tt conversion run took 7.8 s of CPU (``/usr/bin/time signoff sim signoff/murmix.toml conversion --corner tt``): eight AC runs of the trim and two 60 ns transients. One 60 ns whole-circuit transient with a 5 ps step takes 3.1 s of analysis in ngspice (12020 points), far inside the 2 CPU-minute budget. Each bench at one corner, measured the same way (CPU of signoff and ngspice together):

=============  ==========  =========
Bench          Corner      CPU
=============  ==========  =========
conversion     tt          7.8 s
ifband         ss_hot      14 s
s11            tt          2.6 s
loleak         tt, 30 x    126 s
noise          tt          5.2 s
cmkick         tt          13 s
share          tt          2.8 s
=============  ==========  =========

The whole ``.ci/run`` on a clean clone (pytest, then ``signoff run signoff/murmix.toml`` over every row and corner, 30 mismatch samples included) took 53 s of wall time and 270 s of CPU on 8 cores. It was not run on 2 cores; from its CPU time it would take about 2.5 minutes there.
