.subckt murmix_bleed vdd x_p x_n vbp vbc

* about 0.62 mA a side, 13.3 times the pfet reference, which leaves the quad 1.58 times the rf
* peak at ff_cold; long, since their mismatch is commutated into the lo line
XM1 c_p vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=560 nf=28 ad=81.2 as=87 pd=568.1 ps=608.7
XM2 c_n vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=560 nf=28 ad=81.2 as=87 pd=568.1 ps=608.7

* narrow cascodes keep the sources' large drains off the source nodes
XM3 x_p vbc c_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM4 x_n vbc c_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends murmix_bleed
