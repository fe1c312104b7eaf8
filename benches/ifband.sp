* murmix if bandwidth: rf 2.0 GHz, lo stepped for if 200 to 800 MHz
.include fixture.sp
.include trim.sp
.options method=gear

.control
set nfreqs=11
set fourgridsize=4096

* 1.0 GHz is left out because 3 lo - rf lands on its if
foreach lo 1800 1600 1400 1200
  alterparam flo = {$lo}e6
  reset
  save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
  tran 5p 80n 0 5p

  * last period, then the one that ends 10 ns earlier
  let if_{$lo} = v(if_p) - v(if_n)
  let source_{$lo} = v(sp) - v(sn)
  let power_{$lo} = -v(vdd) * i(vdd)
  fourier 200e6 if_{$lo} source_{$lo} power_{$lo}
  let cut-tstart = 64n
  let cut-tstop = 70n
  cutout
  let early_{$lo} = v(if_p) - v(if_n)
  fourier 200e6 early_{$lo}
end
.endc
.end
