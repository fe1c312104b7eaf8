.subckt murmix_bias vdd iref vbn vbp vbc vb_gm vb_lo vss

* nfet reference, 50 uA in three 10 um fingers, at the length of every sink it feeds
XMn0 iref iref vss vss sky130_fd_pr__nfet_01v8 l=2 w=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* sink gates filtered from the pin
XRn iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=9.1
XCn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pfet reference at the bleeders' length, 5 % wider than their density, so the bleed stays below
* the quad-current bound at ff_cold with the wider switches
XMn1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 l=2 w=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=42 nf=4 ad=6.09 as=9.135 pd=43.16 ps=64.74
XCp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* cascode gate: a cascode replica over a 5:1 divider, so the bleeders keep about 5/6 of what the
* replica leaves of the supply. the gate sits near 0.1 V at ss_cold, too low for an nfet sink.
XMpc rc rc vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.08 nf=1 ad=0.8932 as=0.8932 pd=6.74 ps=6.74
XRc rc vbc vss sky130_fd_pr__res_high_po w=0.69 l=25
XRb vbc vss vss sky130_fd_pr__res_high_po w=0.69 l=5
XCc vbc vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* transconductor gate: a pair device at the pair's density on 0.25 V
XMp1 vb_gm vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMg vb_gm vb_gm src vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XRs src vss vss sky130_fd_pr__res_high_po w=0.69 l=4.2
XCg vb_gm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* lo common mode: a switch at its balance density over a resistor on the pair's source. the
* resistor is a quarter shorter than the first cut's, which puts the source nodes about 0.08 V
* lower, so the switches stay out of triode at the lo peak at ss_hot
XMp2 vb_lo vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMs vb_lo vb_lo drn vss sky130_fd_pr__nfet_01v8 l=0.3 w=3.1 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
XRd drn src vss sky130_fd_pr__res_high_po w=0.69 l=6.2
XCs vb_lo vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends murmix_bias
