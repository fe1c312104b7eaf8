* murmix quad current: dc and 2.0 GHz current of each quad side against the pair's, -30 dBm rf
* the ammeters at the pins of the pair and the quad are put into the top level by measure.quadcurrent,
* so the bench reads currents without device names and runs on the extracted core
.include fixture.sp
.include trim.sp
.options method=gear

.control
set nfreqs=11
set fourgridsize=4096
save v.xdut.vdx_p#branch v.xdut.vdx_n#branch v.xdut.vqx_p#branch v.xdut.vqx_n#branch
tran 5p 80n 0 5p

* each quad side's current, which flows from the quad into x, against the signal half of the pair's current
let quad_p = -v.xdut.vqx_p#branch
let quad_n = -v.xdut.vqx_n#branch
let pair = (v.xdut.vdx_p#branch - v.xdut.vdx_n#branch) / 2
fourier 200e6 quad_p quad_n pair
let cut-tstart = 64n
let cut-tstop = 70n
cutout
let early_pair = (v.xdut.vdx_p#branch - v.xdut.vdx_n#branch) / 2
fourier 200e6 early_pair
.endc
.end
