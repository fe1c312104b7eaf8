* murmix lo feedthrough: 2.0 GHz tone at -30 dBm, one mismatch sample a run
.include fixture.sp
.include trim.sp
.options method=gear

.control
set nfreqs=11
set fourgridsize=4096
reset
save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
tran 5p 80n 0 5p

* last period, then the one that ends 10 ns earlier
let if_2000 = v(if_p) - v(if_n)
let source_2000 = v(sp) - v(sn)
let power_2000 = -v(vdd) * i(vdd)
fourier 200e6 if_2000 source_2000 power_2000
let cut-tstart = 64n
let cut-tstop = 70n
cutout
let early_2000 = v(if_p) - v(if_n)
fourier 200e6 early_2000
.endc
.end
