* murmix band edges: image rejection at if 300 and 500 MHz, lo 1.6 GHz, -30 dBm tones
.include fixture.sp
.include trim.sp
.options method=gear

.control
* the band edges sit on a 100 MHz grid, so each record is read over 10 ns periods
set nfreqs=22
set fourgridsize=4096

foreach tone 1900 1300 2100 1100
  alterparam frf = {$tone}e6
  reset
  save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
  tran 5p 80n 0 5p

  * last period, then the one that ends 10 ns earlier
  let if_{$tone} = v(if_p) - v(if_n)
  let source_{$tone} = v(sp) - v(sn)
  let power_{$tone} = -v(vdd) * i(vdd)
  fourier 100e6 if_{$tone} source_{$tone} power_{$tone}
  let cut-tstart = 59n
  let cut-tstop = 70n
  cutout
  let early_{$tone} = v(if_p) - v(if_n)
  fourier 100e6 early_{$tone}
end
.endc
.end
