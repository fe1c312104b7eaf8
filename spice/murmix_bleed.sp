.subckt murmix_bleed vdd x_p x_n vbp

* 0.375 mA a side, 7.5 times the pfet reference, long for low noise and mismatch
XM1 x_p vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XM2 x_n vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
.ends murmix_bleed
