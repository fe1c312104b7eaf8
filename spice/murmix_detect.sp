.subckt murmix_detect vdd vss det_en if_p if_n det

* enable inverter
XMi1 enable_b det_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 enable_b det_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-gm reference, 17 uA at tt. the diode matches the gain stages' inputs in length and
* current density, so each stage's gm times its load resistor holds over process and temperature
XMb1 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.2 w=7.5 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
XMb2 bias_n bias_p degen vdd sky130_fd_pr__pfet_01v8 l=0.2 w=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRb vdd degen vss sky130_fd_pr__res_high_po w=0.35 l=3.5
XMb3 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb4 bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail bias at four times the reference, so the tails' 1.3 pF of gate is pulled down within
* about 15 ns of det_en; long devices copy well at 0.3 V of drop
XMb5 bias_t bias_n vss vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMb6 bias_t bias_t vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* offset reference, a gate-source voltage over 28 kohm, 23 uA at tt. against the constant-gm
* current it falls at hot and rises at ff_cold, so the offset taken off tracks the cells'
* threshold, which moves up with temperature
XMr1 loop sense vss vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMr2 bias_r loop sense vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRr sense vss vss sky130_fd_pr__res_high_po w=0.35 l=27.5
XMr3 bias_r bias_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMr4 loop bias_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* start-up of the constant-gm reference: a weak pull-up on kick turns it on until bias_n takes
* kick back down. the pull-up is 4 um long because the 20 um pfet has no valid model at the ss corner
XMk1 kick enable_b vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2 kick bias_n vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk3 bias_p kick vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up of the offset reference. it cannot conduct below about 1.3 V of supply, long after
* bias_n is up, so it has its own kick into loop, held until XMk5, a copy of XMr3, carries the
* reference's own current. sense cannot release it, since at ss_cold the reference runs with
* XMr1 off and sense below an nfet threshold. XMk6 is 8 um long, so XMk5 beats it more than
* twice over at every corner; 20 um fails to converge from zero at the ss corner
XMk4 loop kick_r vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk5 kick_r bias_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMk6 kick_r det_en vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off state: pfet gates high, nfet gates and det low
XMo1 bias_p det_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2 bias_t det_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3 bias_r det_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4 mirror det_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo5 bias_n enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo6 loop enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo7 kick enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo8 sum enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo9 filter enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo10 det enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo11 kick_r det_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage, 80 uA. the input pair is small for 8.5 fF on each if pin, which keeps this
* stage's gain near 2; pfet because the if pins sit at 0.32 V at ss_cold
XMt1 tail1 bias_t vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=48 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08
XMa1 first_n if_p tail1 tail1 sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMa2 first_p if_n tail1 tail1 sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRa1 first_n vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5
XRa2 first_p vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5

* coupling between stages. mismatch offsets would saturate four dc-coupled stages, so each
* later stage is ac coupled: 450 fF into 21 kohm passes 400 MHz and settles in about 10 ns
XMt0 gate_bias bias_t vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRg0 gate_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=24
XCg0 gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc1 in2_p first_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCc2 in2_n first_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRg1 in2_p gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=20
XRg2 in2_n gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=20
XCc3 in3_p second_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCc4 in3_n second_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRg3 in3_p gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=20
XRg4 in3_n gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=20
XCc5 in4_p third_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCc6 in4_n third_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRg5 in4_p gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=20
XRg6 in4_n gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=20

* second to fourth stage, 100 uA each at the reference's density, gain about 3 at 400 MHz.
* 0.2 um length, since 0.15 um loses a third of the gain to its output conductance
XMt2 tail2 bias_t vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMc1 second_n in2_p tail2 tail2 sky130_fd_pr__pfet_01v8 l=0.2 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMc2 second_p in2_n tail2 tail2 sky130_fd_pr__pfet_01v8 l=0.2 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRc1 second_n vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5
XRc2 second_p vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5

XMt3 tail3 bias_t vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMe1 third_n in3_p tail3 tail3 sky130_fd_pr__pfet_01v8 l=0.2 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMe2 third_p in3_n tail3 tail3 sky130_fd_pr__pfet_01v8 l=0.2 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRe1 third_n vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5
XRe2 third_p vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5

XMt4 tail4 bias_t vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMf1 fourth_n in4_p tail4 tail4 sky130_fd_pr__pfet_01v8 l=0.2 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMf2 fourth_p in4_n tail4 tail4 sky130_fd_pr__pfet_01v8 l=0.2 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRf1 fourth_n vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5
XRf2 fourth_p vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5

* common mode of the second to fourth stage, the rectifiers' reference
XRv1 second_n level1 vss sky130_fd_pr__res_high_po w=0.35 l=39.7
XRv2 second_p level1 vss sky130_fd_pr__res_high_po w=0.35 l=39.7
XCv1 level1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRv3 third_n level2 vss sky130_fd_pr__res_high_po w=0.35 l=39.7
XRv4 third_p level2 vss sky130_fd_pr__res_high_po w=0.35 l=39.7
XCv2 level2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRv5 fourth_n level3 vss sky130_fd_pr__res_high_po w=0.35 l=39.7
XRv6 fourth_p level3 vss sky130_fd_pr__res_high_po w=0.35 l=39.7
XCv3 level3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* rectifier cells, 17 uA each, one on each of the last three stages. the signal pair steers
* the tail from the reference device (eight times wider) into sum as the stage output grows,
* and each cell fills over about 15 dB, so the three together read in dB
XMq1 cell1 bias_t vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMg1 sum second_n cell1 cell1 sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2 sum second_p cell1 cell1 sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg3 dump level1 cell1 cell1 sky130_fd_pr__pfet_01v8 l=0.3 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMq2 cell2 bias_t vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMh1 sum third_n cell2 cell2 sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh2 sum third_p cell2 cell2 sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh3 dump level2 cell2 cell2 sky130_fd_pr__pfet_01v8 l=0.3 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMq3 cell3 bias_t vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMj1 sum fourth_n cell3 cell3 sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMj2 sum fourth_p cell3 cell3 sky130_fd_pr__pfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMj3 dump level3 cell3 cell3 sky130_fd_pr__pfet_01v8 l=0.3 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* sum and dump sit on equal diodes. the cell devices are 0.3 um long and the offset is taken
* off after the mirror, so sum barely moves and the cells' split does not follow it
XMs1 sum sum vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2 dump dump vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low-pass, a 0.7 ns pole on sum and 6 ns after it: ripple under 2 mV, 0.1 dB in 35 ns
XCs sum vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRp sum filter vss sky130_fd_pr__res_high_po w=0.35 l=18
XCp filter vss sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3

* sum copied five times into mirror, where 65 uA from the offset reference takes off the cells'
* share at a few mV of input. its gate is filtered against the 800 MHz kick of the cell tails
XMs3 mirror filter vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRs bias_r bias_s vss sky130_fd_pr__res_high_po w=0.35 l=20
XCb bias_s vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMs4 mirror bias_s vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=28.3 nf=6 ad=4.1035 as=5.4713 pd=30.04 ps=40.0533

* output, the rest 8.1 times into 1.3 kohm: 22 to 38 mV/dB over the corners, and low enough to
* recharge the 3.3 pF hold through its switch within the sample window
XMm1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMm2 det mirror vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=81.25 nf=18 ad=11.7812 as=13.0903 pd=86.47 ps=96.0778
XRl det vss vss sky130_fd_pr__res_high_po w=1.41 l=4.3
.ends murmix_detect
