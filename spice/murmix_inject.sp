.subckt murmix_inject vdd vss tone tone_en rf_p rf_n

* input nand, so a running tone toggles nothing inside while tone_en is low
* tone leg, 3.3 um so that tone_b rises as fast as the stack pulls it down. any difference
* stretches both plates' duty, which puts a second harmonic on the differential drive
XMi_p1 tone_b tone vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
* enable leg, holds tone_b high while tone_en is low
XMi_p2 tone_b tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stacked pull-down, each 2 um
XMi_n1 tone_b tone si vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi_n2 si tone_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable complement, minimum inverter, static during a search
XMe_n en_b tone_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe_p en_b tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase split
* true phase, an inverter at 2:1 for equal edges
XMs_n t_p tone_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs_p t_p tone_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* complement through an always-on pass gate, whose delay matches the inverter's. its nfet is
* narrowed to 0.55 um so that the two plates keep equal duty, which holds the differential
* second harmonic under -38 dBc at tt, ff_cold and ss_hot
XMg_n t_n vdd tone_b vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMg_p t_n vss tone_b vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* rf_p driver gates
* nand to the pfet driver, high while tone_en is low so the pfet is off, 0.84 um legs for one 3 um gate
XMa_p1 up_p t_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa_p2 up_p tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa_n1 up_p t_p sa_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa_n2 sa_p tone_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor to the nfet driver, low while tone_en is low so the nfet is off, stacked pfets at four times the nfets
XMo_p1 so_p en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo_p2 down_p t_p so_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo_n1 down_p t_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo_n2 down_p en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rf_n driver gates, a copy of the rf_p ones on the complement
XMb_p1 up_n t_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_p2 up_n tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_n1 up_n t_n sb_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_n2 sb_n tone_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMc_p1 so_n en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMc_p2 down_n t_n so_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMc_n1 down_n t_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc_n2 down_n en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate drivers
* kept weak on purpose: their saturation current slews the plate in about 140 ps at tt and
* 90 ps at ff_cold, so the tone's harmonics that land on the 400 MHz line stay near 5 % of it
XMd_pp plate_p up_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* nfet at 0.3 of the pfet, for equal rise and fall
XMd_pn plate_p down_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMd_np plate_n up_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd_nn plate_n down_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38

* plate hold, about 56 kohm to vss with the drivers off. with it each pin sees about 4 fF and
* 69 kohm at 2 GHz (tt), not the whole coupling capacitor
XRh_p plate_p vss vss sky130_fd_pr__res_high_po w=0.35 l=55
XRh_n plate_n vss vss sky130_fd_pr__res_high_po w=0.35 l=55

* coupling, top plate on the pin, about 27 fF for an injection near -25 dBm of image at tt
XCc_p rf_p plate_p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc_n rf_n plate_n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* stubs to the pins, 10 um
Cw_rf_p rf_p vss 1f
Cw_rf_n rf_n vss 1f
.ends murmix_inject
