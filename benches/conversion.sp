* murmix conversion: 2.0 GHz and 1.2 GHz tones at -30 dBm, lo 1.6 GHz
.include fixture.sp
.include trim.sp
.options method=gear

.control
alterparam frf = 2e9
reset
save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
tran 5p 60n 0 5p
write rf.raw v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)

alterparam frf = 1.2e9
reset
save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
tran 5p 60n 0 5p
write image.raw v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
.endc
.end
