.subckt murmix_decide vdd vss det_en det sample swap clk cmp

* enable
XMe1n en_b det_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe1p en_b det_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2n en en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe2p en en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample drive. the dummy gate follows the switch gate by one inverter, so the dummy takes its
* channel charge only after the switch has opened
XMs1n sample_b sample vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1p sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2n sample_on sample_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2p sample_on sample_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3n sample_dummy sample_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs3p sample_dummy sample_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold switch and its half-width dummy
XMh det sample_on hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhd hold sample_dummy hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor, 3.3 pF
XCh1 hold vss sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
XCh2 hold vss sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6

* matched followers from the hold and from det. their offset is not cancelled by the swap, so
* they are wide for matching (0.7 mV sigma a pair). the short length keeps the source-gate drop
* low enough for det at 0.75 V at ss_cold.
XMfh vss hold fh fh sky130_fd_pr__pfet_01v8 l=0.15 w=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
XMfd vss det fd fd sky130_fd_pr__pfet_01v8 l=0.15 w=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58

* follower loads, 11 kohm from a switched supply: about 80 uA at tt, and they start in a few ns
* where a current mirror's gates would take hundreds. at twice the first cut's current the
* outputs and the input capacitors settle within the first sample at ss_cold.
XMon ld en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRh ld fh vss sky130_fd_pr__res_high_po w=1 l=35
XRd ld fd vss sky130_fd_pr__res_high_po w=1 l=35

* the body ties put each follower's well on its output, about 0.4 pF until extraction
Cw_fh fh vss 0.4p
Cw_fd fd vss 0.4p

* swap drive
XMw1n swap_b swap vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw1p swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* track gates: the swap switches conduct only while the comparator is in reset. they open on
* ck_b0, ahead of the comparator's own clock, so the pair's channel charge at evaluation lands on
* the input capacitors and never on the followers or the hold.
XMg1p g1 swap vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2p direct_n ck_b0 g1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg1n direct_n swap vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2n direct_n ck_b0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg3n direct_p direct_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg3p direct_p direct_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg4p g4 swap_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg5p cross_n ck_b0 g4 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg4n cross_n swap_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg5n cross_n ck_b0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg6n cross_p cross_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg6p cross_p cross_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swap switches: with swap low in_p takes the hold and in_n takes det. near 0.9 V neither half
* is well on, so they are wide enough to settle the input capacitors within a few ns
XMa_n fh direct_n in_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMa_p fh direct_p in_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMb_n fd direct_n in_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMb_p fd direct_p in_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMc_n fd cross_n in_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMc_p fd cross_p in_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMd_n fh cross_n in_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMd_p fh cross_p in_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* comparator input capacitors, 0.5 pF. without them the drains' fall pulls the stronger side's
* gate down through its overlap while the pair integrates, which halved the input difference
* against the pair's own offset.
XCi_p in_p vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCi_n in_n vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* comparator clock: evaluate only with clk low, det_en high and sample low. holding the reset
* while sample is high keeps the comparator's kickback off the hold as its switch opens.
XMk1p k1 clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMk2p k2 en_b k1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMk3p ck_b0 sample k2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMk1n ck_b0 clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMk2n ck_b0 en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMk3n ck_b0 sample vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMk4n ck_b ck_b0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMk4p ck_b ck_b0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk5n ck ck_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk5p ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* strongarm: o_p falls when in_p is above in_n

* tail
XMt tail ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input pair, 40 um2 each for 0.53 mV sigma a device
XMi_p x_p in_p tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMi_n x_n in_n tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* latch nfets long for matching; a tenth or less of their offset reaches the input
XMl_p o_p o_n x_p vss sky130_fd_pr__nfet_01v8 l=0.3 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl_n o_n o_p x_n vss sky130_fd_pr__nfet_01v8 l=0.3 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch pfets, small: their offset barely reaches the input
XMu_p o_p o_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu_n o_n o_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
XMr1 o_p ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2 o_n ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3 x_p ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr4 x_n ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers. the latch must not load o_p and o_n directly, because a nand input's
* capacitance follows the latch state, which gave the comparator a few mV of hysteresis.
XMb1n op_b o_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1p op_b o_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2n on_b o_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2p on_b o_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3n set_b op_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb3p set_b op_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb4n reset_b on_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb4p reset_b on_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch from two three-input nands. det_en low lifts q and q_b together, which leaves cmp low.
XMq1n q set_b qn1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq2n qn1 q_b qn2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq3n qn2 en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq1p q set_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq2p q q_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq3p q en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq4n q_b reset_b qn3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq5n qn3 q qn4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq6n qn4 en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq4p q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq5p q_b q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq6p q_b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
XMo1n cmp q_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1p cmp q_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends murmix_decide
