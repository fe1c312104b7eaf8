.subckt murmix_notch x_p x_n ln_p ln_n code0 code1 code2 vdd vss

* pole capacitor across the 4 nH coil, twice the 8 nH branch's, so the pole stays put
XCb1 ln_p ln_n sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCb2 ln_p ln_n sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* fixed end capacitors, 3.3 pF in two units, with the bank centred on the trim target at every corner
XCe_p1 x_p ln_p sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCe_p2 x_p ln_p sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCe_n1 x_n ln_n sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCe_n2 x_n ln_n sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6

* bank, binary in 0.4 pF units, about 3 % of zero a step and 20 % in all for the mim spread
XCk0_p1 x_p s0_p sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk1_p1 x_p s1_p sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk1_p2 x_p s1_p sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk2_p1 x_p s2_p sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk2_p2 x_p s2_p sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk2_p3 x_p s2_p sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk2_p4 x_p s2_p sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk0_n1 x_n s0_n sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk1_n1 x_n s1_n sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk1_n2 x_n s1_n sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk2_n1 x_n s2_n sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk2_n2 x_n s2_n sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk2_n3 x_n s2_n sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCk2_n4 x_n s2_n sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14

* switches on the coil side, scaled with their capacitor; their on-resistance sets the notch depth
XMk0_p s0_p on0 ln_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMk1_p s1_p on1 ln_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMk2_p s2_p on2 ln_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
XMk0_n s0_n on0 ln_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMk1_n s1_n on1 ln_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMk2_n s2_n on2 ln_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9

* off switches see their drain at vdd, which halves the junction capacitance
XRk0_p off0 s0_p vss sky130_fd_pr__res_high_po w=0.35 l=20
XRk1_p off1 s1_p vss sky130_fd_pr__res_high_po w=0.35 l=20
XRk2_p off2 s2_p vss sky130_fd_pr__res_high_po w=0.35 l=20
XRk0_n off0 s0_n vss sky130_fd_pr__res_high_po w=0.35 l=20
XRk1_n off1 s1_n vss sky130_fd_pr__res_high_po w=0.35 l=20
XRk2_n off2 s2_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* coil terminals have no other dc path
XRl_p ln_p vss vss sky130_fd_pr__res_high_po w=0.35 l=3.6
XRl_n ln_n vss vss sky130_fd_pr__res_high_po w=0.35 l=3.6

* code inverters, driven by the sequencer
XMa0n off0 code0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa0p off0 code0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb0n on0 off0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb0p on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa1n off1 code1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa1p off1 code1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1n on1 off1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1p on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2n off2 code2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa2p off2 code2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2n on2 off2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2p on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends murmix_notch
