.subckt murmix_gm rf_p rf_n ls_p ls_n lf_p lf_n x_p x_n vb_gm vbn vss

* dc blocks, ten times the gate's input capacitance
XCin_p rf_p g_p sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCin_n rf_n g_n sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* gate bias, high against the 50 ohm source
XRg_p vb_gm g_p vss sky130_fd_pr__res_high_po w=0.35 l=20
XRg_n vb_gm g_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* pair: 1.25 mA a side at about 4 uA/um gives gm near 20 mS, fT near 15 GHz
XM1 x_p g_p ls_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XM2 x_n g_n ls_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* sinks under the coils, 25 times the reference, saturated at 0.2 V
XM3 lf_p vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=375 nf=75 ad=55.1 as=55.1 pd=402 ps=402
XM4 lf_n vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=375 nf=75 ad=55.1 as=55.1 pd=402 ps=402

* differential ground between the coil feet
XCf lf_p lf_n sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends murmix_gm
