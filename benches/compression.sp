* murmix compression: one 2.0 GHz tone from -30 to 0 dBm available, lo 1.6 GHz
.include fixture.sp
.include trim.sp
.options method=gear

.control
set nfreqs=11
set fourgridsize=4096

* level in dB below 0 dBm, arf 14.142 mV at -30 dBm
foreach level 30 20 15 12 9 6 3 0
  let amplitude = 14.142e-3 * 10^((30 - $level) / 20)
  alterparam arf = $&amplitude
  reset
  save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
  tran 5p 80n 0 5p

  * last period, then the one that ends 10 ns earlier
  let if_m{$level} = v(if_p) - v(if_n)
  let source_m{$level} = v(sp) - v(sn)
  let power_m{$level} = -v(vdd) * i(vdd)
  fourier 200e6 if_m{$level} source_m{$level} power_m{$level}
  let cut-tstart = 64n
  let cut-tstop = 70n
  cutout
  let early_m{$level} = v(if_p) - v(if_n)
  fourier 200e6 early_m{$level}
end
.endc
.end
