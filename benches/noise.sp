* murmix ssb noise figure, an estimate from .noise
* ngspice has no periodic noise analysis, so the estimate has three parts. the
* front end (source, input network, transconductor, notch, bleeders and the quad
* at balance) is referred to the rf source at 2.0 GHz at the source nodes. its
* noise reaches the if from the image band too, which doubles it. the quad and
* if stage are taken at 400 MHz with the lo at balance and referred to the input
* through the conversion gain of a short transient, read by fourier.
* measure/noise.py adds them.
.include fixture.sp
.include trim.sp
.options sparse method=gear

.control
reset
noise v(xdut.x_p,xdut.x_n) vrf_p lin 1 2e9 2e9 1
write front.raw all
noise v(if_p,if_n) vrf_p lin 1 400e6 400e6 1
write ifstage.raw all

set nfreqs=11
set fourgridsize=4096
save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
tran 5p 80n 0 5p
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
