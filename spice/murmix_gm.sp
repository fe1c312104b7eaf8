.subckt murmix_gm rf_p rf_n ls_p ls_n lf_p lf_n x_p x_n vb_gm vbn vss

* dc blocks, ten times the gate's input capacitance
* three units hold the capacitance of one 45 um square within 0.4 %
XCin_p1 rf_p g_p sky130_fd_pr__cap_mim_m3_1 w=25.95 l=25.95
XCin_p2 rf_p g_p sky130_fd_pr__cap_mim_m3_1 w=25.95 l=25.95
XCin_p3 rf_p g_p sky130_fd_pr__cap_mim_m3_1 w=25.95 l=25.95
XCin_n1 rf_n g_n sky130_fd_pr__cap_mim_m3_1 w=25.95 l=25.95
XCin_n2 rf_n g_n sky130_fd_pr__cap_mim_m3_1 w=25.95 l=25.95
XCin_n3 rf_n g_n sky130_fd_pr__cap_mim_m3_1 w=25.95 l=25.95

* gate bias, high against the 50 ohm source
XRg_p vb_gm g_p vss sky130_fd_pr__res_high_po w=0.35 l=20
XRg_n vb_gm g_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* pair: 1.25 mA a side at about 4 uA/um gives gm near 20 mS, fT near 15 GHz
XM1 x_p g_p ls_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XM2 x_n g_n ls_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* sinks under the coils, 25 times the reference, saturated at 0.2 V; long, since their mismatch
* is the largest dc imbalance that the quad commutates into the lo line
XM3 lf_p vbn vss vss sky130_fd_pr__nfet_01v8 l=2 w=750 nf=80 ad=108.75 as=111.5 pd=773.2 ps=792.5
XM4 lf_n vbn vss vss sky130_fd_pr__nfet_01v8 l=2 w=750 nf=80 ad=108.75 as=111.5 pd=773.2 ps=792.5

* differential ground between the coil feet, 20 pF in twelve units
XCf1 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf2 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf3 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf4 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf5 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf6 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf7 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf8 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf9 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf10 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf11 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
XCf12 lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
.ends murmix_gm
