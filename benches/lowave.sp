* murmix source-node currents over one lo period: pair drain, quad switches and v(x_p)
* the @m probes name schematic devices, so the bench runs with --schematic
.include fixture.sp
.include trim.sp
.options method=gear

.control
save @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xquad.xm2.msky130_fd_pr__nfet_01v8[id]
save v(xdut.x_p)
tran 5p 40n 0 5p

* the last lo period
let pair = 1e3 * @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
let quad = 1e3 * (@m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xquad.xm2.msky130_fd_pr__nfet_01v8[id])
let source = v(xdut.x_p)
meas tran pair_min_ma min pair from=39.375n to=40n
meas tran pair_max_ma max pair from=39.375n to=40n
meas tran quad_min_ma min quad from=39.375n to=40n
meas tran quad_mean_ma avg quad from=39.375n to=40n
meas tran source_min_v min source from=39.375n to=40n
meas tran source_max_v max source from=39.375n to=40n
set nfreqs=11
set fourgridsize=4096
fourier 200e6 pair quad
.endc
.end
