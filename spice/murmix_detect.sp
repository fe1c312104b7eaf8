.subckt murmix_detect vdd vss det_en if_p if_n det

* enable inverter
XMi1 enable_b det_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 enable_b det_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference, a gate-source voltage in weak inversion over 55 kohm, 10 uA
XMr1 loop sense vss vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMr2 bias_p loop sense vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRr sense vss vss sky130_fd_pr__res_high_po w=0.35 l=59
XMr3 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMr4 loop bias_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up: the enable edge lifts the loop, and a weak leak holds it out of the zero-current state
XCk det_en loop sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMs loop enable_b vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off state: loop low, pfet gates high, nfet gates low
XMo1 loop enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2 bias_p det_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3 bias_n enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4 mirror det_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo5 det enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet bias, 20 uA
XMn1 bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMn2 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage, 100 uA, input devices small for the if pins' load
XMt1 tail1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMa1 first_n if_p tail1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMa2 first_p if_n tail1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XRa1 first_n vss vss sky130_fd_pr__res_high_po w=0.35 l=8.6
XRa2 first_p vss vss sky130_fd_pr__res_high_po w=0.35 l=8.6

* second and third stage, 100 uA each. the loads keep every stage's common mode near 0.35 V,
* so the next pfet pair and its tail still fit at 1.62 V
XMt2 tail2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMb1 second_n first_p tail2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMb2 second_p first_n tail2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRb1 second_n vss vss sky130_fd_pr__res_high_po w=0.35 l=7.5
XRb2 second_p vss vss sky130_fd_pr__res_high_po w=0.35 l=7.5

XMt6 tail3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMc1 third_n second_p tail3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMc2 third_p second_n tail3 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRc1 third_n vss vss sky130_fd_pr__res_high_po w=0.35 l=7.5
XRc2 third_p vss vss sky130_fd_pr__res_high_po w=0.35 l=7.5

* common mode of the third stage for the replica
XRm1 third_n common vss sky130_fd_pr__res_high_po w=0.35 l=43
XRm2 third_p common vss sky130_fd_pr__res_high_po w=0.35 l=43
XCm common vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* rectifier, 40 uA, and its replica at the same density
XMt3 top bias_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRo top peak vss sky130_fd_pr__res_high_po w=0.35 l=2.7
XMd1 vss third_p peak vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMd2 vss third_n peak vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCd peak vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMt4 replica bias_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMd3 vss common replica vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCe replica vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* low-pass
XRf1 top filter_sig vss sky130_fd_pr__res_high_po w=0.35 l=21.5
XCf1 filter_sig vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRf2 replica filter_ref vss sky130_fd_pr__res_high_po w=0.35 l=21.5
XCf2 filter_ref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* output pair, 240 uA
XMt5 tail5 bias_n vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
XMp1 vdd filter_sig tail5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMp2 mirror filter_ref tail5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* output mirror, 1:3 into 1.1 kohm
XMm1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMm2 det mirror vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRl det vss vss sky130_fd_pr__res_high_po w=1.4 l=4.7
.ends murmix_detect
