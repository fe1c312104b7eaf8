.subckt murmix_ifout vdd o_p o_n if_p if_n vbn vss

* loads, about 750 ohm: the bootstrap below gives back the gain, and the lower dc drop keeps the
* switches out of triode at the lo peak at ss_hot
XRl_p vdd o_p vss sky130_fd_pr__res_high_po w=2.85 l=5
XRl_n vdd o_n vss sky130_fd_pr__res_high_po w=2.85 l=5

* second pole ahead of the followers, at a third of the first cut's resistance and noise
XRf_p o_p f_p vss sky130_fd_pr__res_high_po w=2.07 l=2
XRf_n o_n f_n vss sky130_fd_pr__res_high_po w=2.07 l=2
XCf_p f_p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCf_n f_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* bootstrap from each follower back to its load node, in place of a load capacitor to ground.
* the follower's gain is below one, so the loop is stable and the two poles turn complex,
* which widens the band for the same attenuation at the lo.
XCb_p o_p if_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCb_n o_n if_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* followers, 0.5 mA each
XM1 vdd f_p if_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XM2 vdd f_n if_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XM3 if_p vbn vss vss sky130_fd_pr__nfet_01v8 l=2 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XM4 if_n vbn vss vss sky130_fd_pr__nfet_01v8 l=2 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
.ends murmix_ifout
