.subckt murmix_inject vdd vss tone tone_en rf_p rf_n

* tone gated at the input, so a running tone toggles nothing inside while tone_en is low
XMi_p1 tone_b tone vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi_p2 tone_b tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi_n1 tone_b tone si vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi_n2 si tone_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMe_n en_b tone_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe_p en_b tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase split: an inverter for the true phase, a pass gate of about its delay for the complement
XMs_n t_p tone_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs_p t_p tone_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMg_n t_n vdd tone_b vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMg_p t_n vss tone_b vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* gates of the rf_p driver: nand to the pfet, nor to the nfet
XMa_p1 up_p t_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa_p2 up_p tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa_n1 up_p t_p sa_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa_n2 sa_p tone_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo_p1 so_p en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo_p2 down_p t_p so_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo_n1 down_p t_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo_n2 down_p en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gates of the rf_n driver
XMb_p1 up_n t_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_p2 up_n tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_n1 up_n t_n sb_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_n2 sb_n tone_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMc_p1 so_n en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMc_p2 down_n t_n so_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMc_n1 down_n t_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc_n2 down_n en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weak drivers: their saturation current ramps the plate
XMd_pp plate_p up_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd_pn plate_p down_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMd_np plate_n up_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd_nn plate_n down_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38

* plate hold while the drivers are off
XRh_p plate_p vss vss sky130_fd_pr__res_high_po w=0.35 l=55
XRh_n plate_n vss vss sky130_fd_pr__res_high_po w=0.35 l=55

* coupling capacitors, top plate on the pin
XCc_p rf_p plate_p sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCc_n rf_n plate_n sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* stubs to the pins, 10 um
Cw_rf_p rf_p vss 1f
Cw_rf_n rf_n vss 1f
.ends murmix_inject
