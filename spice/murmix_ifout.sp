.subckt murmix_ifout vdd o_p o_n if_p if_n vbn vss

* loads, about 870 ohm, sized for the gain rather than the dc drop
XRl_p vdd o_p vss sky130_fd_pr__res_high_po w=2.85 l=6.4
XRl_n vdd o_n vss sky130_fd_pr__res_high_po w=2.85 l=6.4

* first pole with the quad's drains
XCl_p o_p vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCl_n o_n vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* second pole ahead of the followers
XRf_p o_p f_p vss sky130_fd_pr__res_high_po w=0.69 l=2
XRf_n o_n f_n vss sky130_fd_pr__res_high_po w=0.69 l=2
XCf_p f_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCf_n f_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* followers, 0.5 mA each
XM1 vdd f_p if_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XM2 vdd f_n if_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XM3 if_p vbn vss vss sky130_fd_pr__nfet_01v8 l=2 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XM4 if_n vbn vss vss sky130_fd_pr__nfet_01v8 l=2 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
.ends murmix_ifout
