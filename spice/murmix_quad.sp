.subckt murmix_quad x_p x_n lo_p lo_n vb_lo o_p o_n vss

* lo coupling, ten times the two gates it drives
XCc_p lo_p gl_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCc_n lo_n gl_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* gate bias from the replica stack
XRb_p vb_lo gl_p vss sky130_fd_pr__res_high_po w=0.35 l=9.1
XRb_n vb_lo gl_n vss sky130_fd_pr__res_high_po w=0.35 l=9.1

* switches: 0.41 mA each at balance, 10 uA/um keeps the lo common mode low
XM1 o_p gl_p x_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 o_n gl_n x_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM3 o_n gl_p x_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM4 o_p gl_n x_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends murmix_quad
