.subckt murmix_quad x_p x_n lo_p lo_n vb_lo o_p o_n vss

* lo coupling, over fifty times the two gates it drives
* 15.95 um units, since 16 um ones would add 1.2 % of perimeter capacitance
XCc_p1 lo_p gl_p sky130_fd_pr__cap_mim_m3_1 w=15.95 l=15.95
XCc_p2 lo_p gl_p sky130_fd_pr__cap_mim_m3_1 w=15.95 l=15.95
XCc_p3 lo_p gl_p sky130_fd_pr__cap_mim_m3_1 w=15.95 l=15.95
XCc_p4 lo_p gl_p sky130_fd_pr__cap_mim_m3_1 w=15.95 l=15.95
XCc_n1 lo_n gl_n sky130_fd_pr__cap_mim_m3_1 w=15.95 l=15.95
XCc_n2 lo_n gl_n sky130_fd_pr__cap_mim_m3_1 w=15.95 l=15.95
XCc_n3 lo_n gl_n sky130_fd_pr__cap_mim_m3_1 w=15.95 l=15.95
XCc_n4 lo_n gl_n sky130_fd_pr__cap_mim_m3_1 w=15.95 l=15.95

* gate bias from the replica stack
XRb_p vb_lo gl_p vss sky130_fd_pr__res_high_po w=0.35 l=9.1
XRb_n vb_lo gl_n vss sky130_fd_pr__res_high_po w=0.35 l=9.1

* switches: narrow, so the quad's conductance stays well below the notch branch's at the
* image; at twice the first cut's length and five times its gate area, which cuts their flicker
* noise at the if.
* about 0.26 mA each at balance, 13 uA/um
XM1 o_p gl_p x_p vss sky130_fd_pr__nfet_01v8 l=0.3 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM2 o_n gl_n x_p vss sky130_fd_pr__nfet_01v8 l=0.3 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM3 o_n gl_p x_n vss sky130_fd_pr__nfet_01v8 l=0.3 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM4 o_p gl_n x_n vss sky130_fd_pr__nfet_01v8 l=0.3 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends murmix_quad
