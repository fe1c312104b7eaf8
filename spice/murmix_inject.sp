.subckt murmix_inject vdd vss tone tone_en rf_p rf_n

* input nand, so a running tone toggles nothing inside while tone_en is low
* tone leg, its input ac coupled and biased from tap
XMi_p1 tone_b tone_in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
* enable leg, holds tone_b high while tone_en is low
XMi_p2 tone_b tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stacked pull-down, 3 um each against the 2.2 um tone leg, switching near 0.45 vdd
XMi_n1 tone_b tone_in si vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi_n2 si tone_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* enable complement, minimum inverter, static during a search
XMe_n en_b tone_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe_p en_b tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase split
* true phase, an inverter at 2:1 for equal edges
XMs_n t_p tone_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs_p t_p tone_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* complement through an always-on pass gate, whose delay matches the inverter's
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

* plate hold, about 56 kohm to hold nodes that sit at vss while off. with it each pin sees
* about 4 fF and 69 kohm at 2 GHz (tt), not the whole coupling capacitor
XRh_p plate_p hold_p vss sky130_fd_pr__res_high_po w=0.35 l=55
XRh_n plate_n hold_n vss sky130_fd_pr__res_high_po w=0.35 l=55

* coupling, top plate on the pin, about 27 fF for an injection near -25 dBm of image at tt
XCc_p rf_p plate_p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc_n rf_n plate_n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* input coupling and bias
XCin tone_in tone sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XRb tap tone_in vss sky130_fd_pr__res_high_po w=0.35 l=20

* tap divider, 0.36 vdd
* the loop can only pull tap below this, and the nand switches near 0.45 vdd, so an input with no
* edges rests below threshold and the plates stay still. a running tone needs tap about 0.2 V under
* the switching point at every corner, inside the sink's range.
XMu tap_top en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRu tap_top tap vss sky130_fd_pr__res_high_po w=0.35 l=63
XRd tap vss vss sky130_fd_pr__res_high_po w=0.35 l=41
* tap ripple
XCt tap vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* duty sink, limited by its long tail
* low-vt and wide, so its gate works near the amplifier's own balance, whose finite gain otherwise
* leaves an offset between the plate means that costs duty
XMk tap duty_bias sink vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMk_t sink tone_en vss vss sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate means, two rc sections
* the amplifier rectifies ripple into an offset, so the second section is needed, not only a larger first one
XMh_p hold_p en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh_n hold_n en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCh_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCh_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRs_p hold_p sense_p vss sky130_fd_pr__res_high_po w=0.35 l=55
XRs_n hold_n sense_n vss sky130_fd_pr__res_high_po w=0.35 l=55
XCs_p sense_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCs_n sense_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* duty loop amplifier
* the plates are driven by identical chains, so equal means leave no second harmonic in their difference.
* low-vt pair for the 0.8 V plate mean at ss_cold
XMl_1 mirror sense_p tail vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_2 duty_bias sense_n tail vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror, long for the integrator's gain
XMl_3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl_4 duty_bias mirror vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, on with tone_en
XMl_t tail tone_en vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off state, mirror and bias high
* the loop then starts with the sink fully on and tap low, where a tone's duty error is large and the
* amplifier slews. started from the cut-off end it crawls through the sink's dead zone for over 100 ns.
XMl_o mirror tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl_z duty_bias tone_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* integrator with a zero for phase margin, about 100 fF and 56 kohm
XRz duty_bias duty_zero vss sky130_fd_pr__res_high_po w=0.35 l=60
XCz duty_zero vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* ripple on the bias
XCr duty_bias vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* stubs to the pins, 10 um
Cw_rf_p rf_p vss 1f
Cw_rf_n rf_n vss 1f
.ends murmix_inject
