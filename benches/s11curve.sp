* murmix rf input reflection from 1.0 to 3.0 GHz, trimmed code, lo at balance
.include fixture.sp
.include trim.sp

.control
* one sweep at the code that trim.sp picked
reset
ac lin 201 1e9 3e9
let s11 = db(2*(v(in_p)-v(in_n))/(v(sp)-v(sn)) - 1)
meas ac s11_max_db max s11 from=1.9e9 to=2.1e9

* frequency and s11 for the plots, one pair a line
set wr_singlescale
set wr_vecnames
wrdata s11curve.txt s11
.endc
.end
