.subckt murmix_quad x_p x_n lo_p lo_n vb_lo o_p o_n vss

* lo coupling, ten times the two gates it drives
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

* switches: 0.41 mA each at balance, 10 uA/um keeps the lo common mode low
XM1 o_p gl_p x_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 o_n gl_n x_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM3 o_n gl_p x_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM4 o_p gl_n x_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends murmix_quad
