.options method=gear

.control
set nfreqs=11
set fourgridsize=4096

foreach tone 2000 1200
  alterparam frf = {$tone}e6
  reset
  save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
  tran 5p 80n 0 5p

  * last period, then the one that ends 10 ns earlier
  let if_{$tone} = v(if_p) - v(if_n)
  let source_{$tone} = v(sp) - v(sn)
  let power_{$tone} = -v(vdd) * i(vdd)
  fourier 200e6 if_{$tone} source_{$tone} power_{$tone}
  let cut-tstart = 64n
  let cut-tstop = 70n
  cutout
  let early_{$tone} = v(if_p) - v(if_n)
  fourier 200e6 early_{$tone}
end
.endc
