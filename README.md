# Murmix

Murmix is a double-balanced Gilbert down-conversion mixer IP for SKY130. It converts RF at 2.0 GHz with a low-side LO at 1.6 GHz to an IF of 400 MHz, and rejects the 1.2 GHz image inside the mixer. A series LC branch across the source nodes of the switching quad has its zero near the image, so the transconductor's image current flows through the branch instead of the quad. Between its zero and its pole the branch is inductive, and at 2.0 GHz it resonates out the capacitance of the source nodes. A 3-bit MIM bank on the branch's end capacitors trims the zero at each corner without moving the pole. The code is picked by a short AC run of the notch at 1.24 GHz, where a transient sweep of all codes finds the best rejection. The technique follows "A low noise frequency controllable image rejection mixer for 2 GHz applications in 0.18 um CMOS", sections II and III.

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The transconductor, the quad, the bleeders and the notch are drawn in Magic from the kit's device generators, one Tcl script each, and every row of the specification simulates their extracted netlists. The IF stage and the bias are schematic. The coils are off core and belong to the testbenches, each an inductance with a fixed series resistance for a Q of 8 at 2.0 GHz (gate 13.5 nH, degeneration 0.8 nH, notch 4 nH).

```
               vdd
     ┌──────────┼────────────────────────────┐
murmix_bleed    murmix_ifout: loads, RC, followers ──► if_p, if_n
 (cascoded pfets)   ▲ o_p, o_n
     │       murmix_quad ◄── lo_p, lo_n (MIM coupled, common mode vb_lo)
     └──► x_p, x_n ──┤
                     ├── murmix_notch:  x ─Ce+bank─ ln ═[Ln ∥ Cb]═ ln ─Ce+bank─ x
                     │                                   code0..code2 ──► both banks
                murmix_gm ◄── rf_p, rf_n (Lg off core)
                     └── ls ─[Ls off core]─ lf: long sinks, MIM between the feet

murmix_bias: iref ──► vbn, vbp, vbc, vb_gm, vb_lo

start-up search:
tone ──► murmix_inject ──► rf_p, rf_n (MIM, off with tone_en low)
if_p, if_n ──► murmix_detect ──► det ──► murmix_decide ──► cmp
code pins, search, clk, rst_n ──► murmix_search (RTL) ──► notch code, tone_en, det_en, sample, swap
                                                      └──► done, code_q0..code_q2
```

## Results

Figures from `signoff run signoff/murmix.toml` (extracted: the four core blocks as extracted by Magic, capacitance only, with the IF stage and bias as schematic; signoff labels such rows "met on the schematic" while any block is schematic), and from the make targets named. The trim picked code 3 at tt, 2 at ss_cold and ss_hot and 5 at ff_cold, the best code of the extracted code sweep at every corner (`make codesweep`).

| Figure | Limit | Extracted, tt | Extracted, worst corner | Bench |
|---|---|---|---|---|
| Conversion gain | at least 6 dB | 17.2 dB | 15.1 dB at ss_hot | conversion |
| Image rejection | at least 10 dB (13 dB stretch) | 22.8 dB | 21.0 dB at ss_cold | conversion |
| Image rejection at IF 300 and 500 MHz | | 19.3 dB | 18.1 dB at ss_cold | bandedge, `make bandedge` |
| Spur margin of the 400 MHz line | at least 20 dB | 61.8 dB | 54.5 dB at ss_cold | conversion |
| Power, tt only | at most 13 mW | 6.58 mW | | conversion |
| Worst S11, 1.9 to 2.1 GHz, trimmed code | at most -7 dB | -14.5 dB | -13.2 dB at ff_cold | s11 |
| IF -3 dB bandwidth, judged at ss_hot | at least 500 MHz | | 725 MHz at ss_hot | ifband |
| LO line below IF, tt, worst mismatch sample | at least 30 dB | 34.8 dB (30 samples) | 37.1 dB on the schematic (300 samples, `make mismatch`) | loleak |
| SSB noise figure, an estimate from .noise | at most 12 dB (stretch) | 9.0 dB | 11.3 dB at ss_hot | noise |
| Common-mode kick decay (own row) | at least 20 dB | 45.7 dB | 41.5 dB at ff_cold | cmkick |
| IF kick decay, the followers' bootstrap loop (own row) | at least 20 dB | 59.5 dB | 51.0 dB at ss_hot | ifkick |
| Quad DC current over RF peak (own row) | at least 1.5 | 1.85 | 1.58 at ff_cold | quadcurrent |
| Trimmed code (own row) | 1 to 6 | 3 | 2 at the slow corners, 5 at ff_cold | s11 |
| Model gain against transistors, tt | within 1 dB | 0.24 dB | | model |
| Start-up search: code found against the trimmed code | at least -0.5 dB | 0 dB | -0.13 dB at ff_cold | search |
| Start-up search: image rejection at the code found | at least 10 dB (13 dB stretch) | 22.7 dB | 20.9 dB at ss_cold | search |
| Input third-order intercept | | -9.7 dBm | -9.9 dBm at ff_cold | twotone, `make linearity` |
| Input 1 dB compression | | -18.6 dBm | -19.0 dBm at ff_cold | compression, `make linearity` |

The rows above the start-up search predate its blocks. With them attached and off, the ``.ci/run`` of the present design met every earlier row: worst gain 15.10 dB and noise estimate 11.35 dB at ss_hot, image rejection 20.87 dB at ss_cold, S11 at the trimmed code -13.35 dB at ff_cold (-9.8 dB at code 0), IF bandwidth 723.9 MHz at ss_hot, and the worst LO line 34.0 dB over 30 samples at tt. The search's own block rows were met there too: detector slope at least 22.0 mV/dB (ss_cold), detector settling at most 33.8 ns (ss_hot), detector off current at most 0.00015 uA, detector start-up from supply and det_en ramps within 0.00004 % of its operating point's supply current and 0.0001 mV of its det (ss_hot), hold movement over 16 swaps at most 0.069 mV (ss_cold), and decision error at most 3.23 mV over 30 samples at tt, all on the schematic, since these blocks are not drawn.

The start-up search (datasheet, start-up search) runs on transistors with its sequencer's RTL in ngspice's d_cosim under Icarus. Started four codes from the trim, it found the trimmed code at tt, ss_cold and ss_hot, and at ff_cold the next code, 0.13 dB lower, in 101 to 105 clocks of 50 MHz (`signoff sim signoff/murmix.toml search --corner tt,ss_cold,ss_hot,ff_cold`, extracted). With no tone it keeps the pins' code, since the sequencer checks the tone against a no-tone baseline first (`make modes`). The search bench took 2681 to 3764 s of CPU a corner in the last ``.ci/run``, and held CI at 102 minutes on an 8-core machine that runs it about half as fast as the earlier one, above the 30 it aims at (signoff/pending).

The noise estimate takes the front end's noise at 2.0 GHz once and at 1.2 GHz through the image conversion gain, averages the quad and IF stage over 16 phases of the LO cycle, and takes the source at 290 K. The design keeps the image-rejection redesign's notch and brings the noise back under the 12 dB stretch row at every corner: switches of 20 um at l = 0.3 for less flicker noise and more gain, the LO common mode about 0.08 V lower for headroom at the LO peak, and an IF load of about 750 ohm whose load node is bootstrapped from its follower, so that the resistor ahead of the followers could fall to a third with the IF band widened. The targets of this step and of the two designs before it are compared in doc/records.rst, with the trials in the design notes. The gain spread between tt and ss_hot (2.1 dB against a 1.4 dB target) and S11 at code 0 at ff_cold (-9.4 dB against -10 dB) are the targets still missed.

The real-number model (model/murmix.sv) takes its parameters from block runs at the corner it is run at. Against the extracted transistors it gives the image rejection of every code within 0.78 dB at every corner, and the same best code at three corners; at ff_cold it picks the next code, 0.09 dB lower (`make modelrecords` beside `make codesweep`).

The drawn core, `signoff run signoff/murmix_core.toml`, ends SIGNOFF PASS: zero DRC errors in both decks, an LVS match on all four blocks, and their own rows met at every corner.

`signoff run signoff/murmix.toml` ends SIGNOFF OPEN, because signoff/pending holds the rows of the search's logic, which is not built yet, and one listed miss: the end-capacitor slip, which the bank absorbs so that image rejection does not catch it (18.0 dB at worst with the slip). Every other row and fault passes. The slip is caught by trim_range, by the model's notch table (model_notch_bottom) and by the drawn notch's notch_bottom.

## Set-up and use

A machine with ngspice, Magic, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.11, GNU make and `signoff` needs two commands, in this order:

```
make sim     # draws the core, then the conversion bench at tt: gain_db, image_rejection_db, spur_margin_db, power_mw
make test    # measurement tests, then signoff run on every configuration in signoff/
```

Both install the pinned Python packages of requirements.txt first. `.ci/run` also installs the system packages that the tests call (make, patch and iverilog), runs `make test`, and prints signoff/pending at its end, which lists every open item: the parts not built yet, the listed miss, and the targets beyond the specification that are missed.

`signoff` is the project's sign-off command and a tool that Murmix needs. It runs the benches at every corner of the specification and judges the figures. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in signoff/pending. `signoff/murmix.toml` holds every row of the specification on the whole circuit, and `signoff/murmix_core.toml` judges the drawn blocks: DRC, LVS, extraction and one row on each block alone.

Longer runs are make targets whose results are kept in doc/records.rst: `make codesweep`, `bandedge`, `crossings`, `mismatch`, `lolevel`, `lowave`, `headroom`, `ifcap30`, `share`, `linearity`, `modelrecords`, `s11curve`, `inject`, `detector`, `codestep` and `modes` (`make records` runs them all). `make plots` draws the layout pictures and, from the records in build/records, the curves of the datasheet; it installs matplotlib from doc/requirements.txt.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 50 uA reference current sunk into the chip |
| rf_p, rf_n | input | RF after the off-core gate coils |
| ls_p, ls_n | inout | transconductor sources, to the degeneration coils |
| lf_p, lf_n | inout | degeneration coil feet, to the sinks |
| lo_p, lo_n | input | LO, 0 dBm available differentially from 50 ohm a leg (-3 dBm a leg) |
| ln_p, ln_n | inout | notch coil terminals |
| code0, code1, code2 | input | notch code, 1.8 V CMOS with weak pull-downs, code 0 is the highest zero; the start code of a search |
| if_p, if_n | output | buffered IF, 200 fF load each |
| tone | input | 1.2 GHz image tone from the synthesizer, 1.8 V square wave, used only while a search runs |
| clk | input | 50 MHz search clock |
| rst_n | input | asynchronous reset of the search logic, active low |
| search | input | high to run a search; low applies the code pins |
| done | output | high once a search has applied its code |
| code_q0, code_q1, code_q2 | output | the code on the notch |

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, the top level murmix.sp with the floorplan's wire loads, and the sequencer's d_cosim view |
| rtl/ | the search sequencer in SystemVerilog |
| layout/ | one Magic Tcl script a drawn block |
| benches/ | ngspice decks, the shared fixture, the coil model and the notch trim |
| measure/ | the raw-file and Fourier-table readers, the IF bandwidth fit and each bench's figures |
| model/ | the real-number model murmix.sv, its testbench, the block runs and the model bench |
| tests/ | pytest tests, with the project's own inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the copied limits, the two configurations, the crossing corners of the records and the open items |
| doc/ | datasheet, design review, design notes, layout, records, and the plots with their scripts |
