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

* matched followers from the hold and from det. the hold sees only this fixed gate, and their
* offset is not cancelled by the swap, so they are wide for matching. the short length keeps the
* source-gate drop low enough for det at 0.75 V at ss_cold.
XMfh vss hold fh fh sky130_fd_pr__pfet_01v8 l=0.15 w=500 nf=50 ad=75.4 as=72.5 pd=535.08 ps=514.5
XMfd vss det fd fd sky130_fd_pr__pfet_01v8 l=0.15 w=500 nf=50 ad=75.4 as=72.5 pd=535.08 ps=514.5

* follower loads, 23 kohm from a switched supply: about 40 uA at tt, and they start in a few ns
* where a current mirror's gates would take hundreds
XMon ld en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRh1 ld rh vss sky130_fd_pr__res_high_po w=1 l=35
XRh2 rh fh vss sky130_fd_pr__res_high_po w=1 l=35
XRd1 ld rd vss sky130_fd_pr__res_high_po w=1 l=35
XRd2 rd fd vss sky130_fd_pr__res_high_po w=1 l=35

* the body ties put each follower's well on its output, about 0.2 pF until extraction
Cw_fh fh vss 0.2p
Cw_fd fd vss 0.2p

* swap drive
XMw1n swap_b swap vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw1p swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMw2n swap_on swap_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw2p swap_on swap_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swap switches: with swap low in_p takes the hold and in_n takes det. they are wide because the
* comparator's kickback must leave its inputs within a few ns, at a common mode where neither half
* of a switch is well on
XMa_n fh swap_b in_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa_p fh swap_on in_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMb_n fd swap_b in_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb_p fd swap_on in_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMc_n fd swap_on in_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc_p fd swap_b in_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMd_n fh swap_on in_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd_p fh swap_b in_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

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
XMt tail ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMi_p x_p in_p tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMi_n x_n in_n tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMl_p o_p o_n x_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_n o_n o_p x_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu_p o_p o_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu_n o_n o_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr1 o_p ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2 o_n ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3 x_p ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr4 x_n ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch from two matched three-input nands, so both comparator outputs see the same load.
* det_en low lifts q and q_b together, which leaves cmp low.
XMq1n q o_p qn1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq2n qn1 q_b qn2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq3n qn2 en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq1p q o_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq2p q q_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq3p q en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq4n q_b o_n qn3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq5n qn3 q qn4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq6n qn4 en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq4p q_b o_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq5p q_b q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq6p q_b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
XMo1n cmp q_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1p cmp q_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends murmix_decide
