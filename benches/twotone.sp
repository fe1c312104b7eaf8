* murmix two-tone: equal tones at 2.0 and 2.2 GHz, -40 to -25 dBm available each, lo 1.6 GHz
.include fixture.sp
.include trim.sp
.options method=gear

.param ftwo=2.2e9

* second tone, in norton form. the fixture leaves no room for a series source,
* so a current of emf/50 runs in parallel with each leg's 50 ohm resistor, which
* the gate coil sees as that emf in series with the resistor.
Vtwo_p tq_p 0 dc 0 sin(0 {arf} {ftwo})
Vtwo_n tq_n 0 dc 0 sin(0 {-arf} {ftwo})
Gtwo_p sp in_p tq_p 0 20m
Gtwo_n sn in_n tq_n 0 20m

.control
set nfreqs=13
set fourgridsize=4096

* level per tone in dB below 0 dBm, arf 14.142 mV at -30 dBm
foreach level 40 35 30 25
  let amplitude = 14.142e-3 * 10^((30 - $level) / 20)
  alterparam arf = $&amplitude
  reset
  save v(if_p) v(if_n) v(sp) v(sn) v(tq_p) v(tq_n) v(vdd) i(vdd)
  tran 5p 80n 0 5p

  * last period, then the one that ends 10 ns earlier
  let if_m{$level} = v(if_p) - v(if_n)
  let source_m{$level} = v(sp) - v(sn) + v(tq_p) - v(tq_n)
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
