* murmix rf input reflection, 1.9 to 2.1 GHz, lo at balance
.include fixture.sp
.include trim.sp

.control
* every code, since feedback through cgd makes the match follow the notch
set step = 0
while $step < 8
  alterparam code = $step
  reset
  ac lin 21 1.9e9 2.1e9
  let s11 = db(2*(v(in_p)-v(in_n))/(v(sp)-v(sn)) - 1)
  meas ac s11_code{$step}_db max s11
  if $step = $best
    meas ac s11_max_db max s11
  end
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
