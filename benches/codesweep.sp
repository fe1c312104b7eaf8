* murmix code sweep: image rejection by transient at every notch code, beside the trim's choice
.include fixture.sp
.include trim.sp
.options method=gear

.control
set nfreqs=11
set fourgridsize=4096

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  foreach tone 2000 1200
    alterparam frf = {$tone}e6
    reset
    save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
    tran 5p 80n 0 5p
    let if_{$code}_{$tone} = v(if_p) - v(if_n)
    let source_{$code}_{$tone} = v(sp) - v(sn)
    let power_{$code}_{$tone} = -v(vdd) * i(vdd)
    fourier 200e6 if_{$code}_{$tone} source_{$code}_{$tone} power_{$code}_{$tone}
    let cut-tstart = 64n
    let cut-tstop = 70n
    cutout
    let early_{$code}_{$tone} = v(if_p) - v(if_n)
    fourier 200e6 early_{$code}_{$tone}
  end
end
.endc
.end
