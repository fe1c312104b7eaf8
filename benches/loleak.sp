* murmix lo feedthrough: 2.0 GHz tone at -30 dBm, one mismatch sample a run
.include fixture.sp
.include trim.sp
.options method=gear

.control
reset
save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
tran 5p 60n 0 5p
write rf.raw v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd)
.endc
.end
