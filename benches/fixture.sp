.include rig.sp
.include idle.sp

* normal mode: search low, tone and clock still
Rtone tone 0 200
Vclk clk 0 0
Vrst rst_n 0 {vdd}
Vsearch search 0 0
