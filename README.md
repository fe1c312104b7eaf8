# Murmix

Murmix is a double-balanced Gilbert down-conversion mixer IP for SKY130. It converts RF at 2.0 GHz with a low-side LO at 1.6 GHz to an IF of 400 MHz, and rejects the 1.2 GHz image inside the mixer. A series LC branch across the source nodes of the switching quad has its zero at the image, so the transconductor's image current flows through the branch instead of the quad. Between its zero and its pole the branch is inductive, and at 2.0 GHz it resonates out the capacitance of the source nodes. A 3-bit MIM bank on the branch's end capacitors trims the zero at each corner without moving the pole. The technique follows "A low noise frequency controllable image rejection mixer for 2 GHz applications in 0.18 um CMOS", sections II and III.

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. The coils are off core and belong to the testbenches, each an inductance with a fixed series resistance for a Q of 8 at 2.0 GHz.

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

## Results at the typical corner

Schematic with estimated wire loads, tt, 1.8 V, 27 C. The notch trim picked code 3 (notch at 1213 MHz).

| Figure | Value | Limit | Command | Netlist | Status |
|---|---|---|---|---|---|
| Conversion gain | 20.3 dB | at least 6 dB | `make sim` | schematic | met |
| Image rejection | 16.5 dB | at least 10 dB (13 dB stretch) | `make sim` | schematic | met |
| Spur margin of the 400 MHz line | 57.6 dB | at least 20 dB | `make sim` | schematic | met |
| Power | 6.42 mW | at most 13 mW | `make sim` | schematic | met |
| Worst S11, 1.9 to 2.1 GHz | -10.7 dB | at most -7 dB | `signoff sim signoff/murmix.toml s11 --corner tt` | schematic | met |
| LO line below IF, worst of 30 mismatch samples | 37.4 dB | at least 30 dB | `signoff sim signoff/murmix.toml loleak` | schematic | met |
| IF -3 dB bandwidth (row judged at ss_hot) | 586 MHz at ss_hot | at least 500 MHz | `signoff sim signoff/murmix.toml ifband --corner ss_hot` | schematic | met |
| SSB noise figure, an estimate from .noise | 8.3 dB | at most 12 dB (stretch) | `signoff sim signoff/murmix.toml noise --corner tt` | schematic | met |
| Model gain against transistors | none yet | within 1 dB | | model | pending |

The specification binds gain, image rejection, bandwidth and S11 to extracted transistors. Until the core blocks are drawn, these rows run on the schematic and stay on the list of open items, signoff/pending, with the model and the planted faults.

## Set-up and use

A machine with ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3.11, GNU make and `signoff` needs two commands, in this order:

```
make sim     # conversion bench at tt: prints gain_db, image_rejection_db, spur_margin_db and power_mw
make test    # measurement tests, then signoff run on every configuration in signoff/
```

Both install the pinned Python packages of requirements.txt first. `.ci/run` also installs the system packages that the tests call (make and patch) and then runs `make test`.

`signoff` is the project's sign-off command and a tool that Murmix needs. It runs the benches at every corner of the specification and judges the figures. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in signoff/pending.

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
| spice/ | one subcircuit a file, and the top level murmix.sp |
| benches/ | ngspice decks, the shared fixture, the coil model and the notch trim |
| measure/ | the raw-file reader, the grid-line reader, the IF bandwidth fit and each bench's figures |
| tests/ | pytest tests, with the project's own inputs in tests/cases |
| signoff/ | the copied limits, the configuration and the open items |
| doc/ | design review and design notes |
