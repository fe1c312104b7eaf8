.subckt murmix_notch x_p x_n ln_p ln_n code0 code1 code2 vdd vss

* pole capacitor across the coil, sets the pole near 2.3 GHz at every code
XCb ln_p ln_n sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* fixed end capacitors, 1.75 pF, with the bank centred on the trim target at every corner
XCe_p x_p ln_p sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCe_n x_n ln_n sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* bank, binary from 0.2 pF, about 3 % of zero a step and 20 % in all for the mim spread
XCk0_p x_p s0_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCk1_p x_p s1_p sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
XCk2_p x_p s2_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCk0_n x_n s0_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCk1_n x_n s1_n sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
XCk2_n x_n s2_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* switches on the coil side, scaled with their capacitor; their on-resistance sets the notch depth
XMk0_p s0_p on0 ln_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMk1_p s1_p on1 ln_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMk2_p s2_p on2 ln_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=94.22
XMk0_n s0_n on0 ln_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMk1_n s1_n on1 ln_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMk2_n s2_n on2 ln_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=94.22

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

* weak pull-downs: an open code pin reads 0 and leaves no inverter at mid-rail
XMd0 code0 vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1 code1 vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2 code2 vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code inverters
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
