# Murmix

Murmix is a double-balanced Gilbert down-conversion mixer IP for SKY130. It converts RF at 2.0 GHz with a low-side LO at 1.6 GHz to an IF of 400 MHz, and rejects the 1.2 GHz image inside the mixer. A series LC branch across the source nodes of the switching quad has its zero near the image, so the transconductor's image current flows through the branch instead of the quad. Between its zero and its pole the branch is inductive, and at 2.0 GHz it resonates out the capacitance of the source nodes. A 3-bit MIM bank on the branch's end capacitors trims the zero at each corner without moving the pole. The code is picked by a short AC run of the notch at 1.23 GHz, where a transient sweep of all codes finds the best rejection. The technique follows "A low noise frequency controllable image rejection mixer for 2 GHz applications in 0.18 um CMOS", sections II and III.

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The transconductor, the quad, the bleeders and the notch are drawn in Magic from the kit's device generators, one Tcl script each, and every row of the specification simulates their extracted netlists. The IF stage and the bias are schematic. The coils are off core and belong to the testbenches, each an inductance with a fixed series resistance for a Q of 8 at 2.0 GHz (gate 13.5 nH, degeneration 0.8 nH, notch 8 nH).

```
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

murmix_bias: iref ──► vbn, vbp, vb_gm, vb_lo
```

## Results

Figures from `signoff run signoff/murmix.toml` (extracted: the four core blocks as extracted by Magic, capacitance only, with the IF stage and bias as schematic; signoff labels such rows "met on the schematic" while any block is schematic) and from `signoff sim signoff/murmix.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold --schematic` (schematic, every block from spice/ with the floorplan's wire loads). The trim picked code 3 at tt on the extracted core (zero at 1237 MHz) and code 4 on the schematic.

| Figure | Limit | Schematic, tt | Extracted, tt | Extracted, worst corner | Bench |
|---|---|---|---|---|---|
| Conversion gain | at least 6 dB | 19.8 dB | 18.5 dB | 17.4 dB at ss_hot | conversion |
| Image rejection | at least 10 dB (13 dB stretch) | 15.4 dB | 16.2 dB | 14.9 dB at ss_cold | conversion |
| Spur margin of the 400 MHz line | at least 20 dB | 56.3 dB | 54.7 dB | 50.5 dB at ff_cold | conversion |
| Power, tt only | at most 13 mW | 6.38 mW | 6.64 mW | | conversion |
| Worst S11, 1.9 to 2.1 GHz, trimmed code | at most -7 dB | -6.2 dB (missed) | -12.55 dB | -12.15 dB at ff_cold | s11 |
| IF -3 dB bandwidth, judged at ss_hot | at least 500 MHz | 572 MHz | | 676 MHz at ss_hot | ifband |
| LO line below IF, tt, worst mismatch sample | at least 30 dB | 34.5 dB (300 samples) | 35.3 dB (30 samples) | | loleak |
| SSB noise figure, an estimate from .noise | at most 12 dB (stretch) | 8.6 dB | 9.1 dB | 10.0 dB at ss_hot | noise |
| Common-mode kick decay (own row) | at least 20 dB | 53.3 dB | 50.2 dB | 48.5 dB at ff_cold | cmkick |
| Trimmed code (own row) | 1 to 6 | 4 | 3 | 1 at ss_hot, 5 at ff_cold | s11 |
| Model gain against transistors, tt | within 1 dB | | 0.08 dB (model 18.46 dB) | | model |
| Input third-order intercept, tt | | | -10.7 dBm | | twotone, `make linearity` |
| Input 1 dB compression, tt | | | -20.2 dBm | | compression, `make linearity` |

The gate coil is set for the extracted transconductor, whose DC blocks and wiring put about 50 fF from each gate to ground. Without that capacitance the schematic is matched above the band, and its S11 misses -7 dB (-6.2 dB at tt, -7.1 dB at ss_cold). The rows bind S11 to the extracted circuit, where it is met at every corner.

The real-number model (model/murmix.sv) takes its parameters from block runs at the corner it is run at. Against the extracted transistors it gives the gain within 0.14 dB at every corner and the image rejection of every code within 0.81 dB at every corner (`make modelrecords` beside `make codesweep`). Its long records, image rejection over the IF band at every code and gain against IF, are in doc/records.rst, and doc/datasheet.rst gives every figure with its minimum, typical and maximum over the corners.

The drawn core, `signoff run signoff/murmix_core.toml`, ends SIGNOFF PASS: zero DRC errors in both decks, an LVS match on all four blocks, and their own rows met at every corner (transconductance at least 22.9 mS against 17 mS, commutation at least -4.9 dB against -5.9 dB, bleeder current 0.35 to 0.37 mA against 0.31 to 0.44 mA with at most 4.5 uA between the sides over 30 samples, notch zeros reaching 1304 MHz and 1177 MHz against 1267 and 1193 MHz).

`signoff run signoff/murmix.toml` ends SIGNOFF OPEN, because signoff/pending holds one listed miss: the end-capacitor slip, which the bank absorbs so that image rejection does not catch it (see doc/design_notes.rst). Every other row and fault passes. Each planted slip is caught by some row: the IF capacitor four times too large by if_bandwidth, the end-capacitor slip by trim_range, by the model's notch table (model_notch_bottom) and by the drawn notch's notch_bottom, and a swapped quad cross-connection by the LVS of murmix_quad.

## Set-up and use

A machine with ngspice, Magic, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.11, GNU make and `signoff` needs two commands, in this order:

```
make sim     # draws the core, then the conversion bench at tt: gain_db, image_rejection_db, spur_margin_db, power_mw
make test    # measurement tests, then signoff run on every configuration in signoff/
```

Both install the pinned Python packages of requirements.txt first. `.ci/run` also installs the system packages that the tests call (make, patch and iverilog) and then runs `make test`.

`signoff` is the project's sign-off command and a tool that Murmix needs. It runs the benches at every corner of the specification and judges the figures. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in signoff/pending. `signoff/murmix.toml` holds every row of the specification on the whole circuit, and `signoff/murmix_core.toml` judges the drawn blocks: DRC, LVS, extraction and one row on each block alone.

Longer runs are make targets whose results are kept in doc/records.rst: `make codesweep`, `crossings`, `mismatch`, `lolevel`, `lowave`, `ifcap30`, `share`, `linearity`, `modelrecords` and `s11curve` (`make records` runs them all). `make plots` draws the layout pictures and, from the records in build/records, the curves of the datasheet; it installs matplotlib from doc/requirements.txt.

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
| code0, code1, code2 | input | static notch code, 1.8 V CMOS, code 0 is the highest zero |
| if_p, if_n | output | buffered IF, 200 fF load each |

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top level murmix.sp with the floorplan's wire loads |
| layout/ | one Magic Tcl script a drawn block |
| benches/ | ngspice decks, the shared fixture, the coil model and the notch trim |
| measure/ | the raw-file and Fourier-table readers, the IF bandwidth fit and each bench's figures |
| model/ | the real-number model murmix.sv, its testbench, the block runs and the model bench |
| tests/ | pytest tests, with the project's own inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the copied limits, the two configurations, the crossing corners of the records and the open items |
| doc/ | datasheet, design review, design notes, layout, records, and the plots with their scripts |
