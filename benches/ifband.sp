* murmix if bandwidth: rf 2.0 GHz, lo stepped for if 200 to 800 MHz
.include fixture.sp
.include trim.sp
.options method=gear

.control
* 1.0 GHz is left out because 3 lo - rf lands on its if
foreach lo 1800 1600 1400 1200
  alterparam flo = {$lo}e6
  reset
  save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
  tran 5p 60n 0 5p
  write lo{$lo}.raw v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
end
.endc
.end
