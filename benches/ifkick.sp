* murmix if stage stability: a differential charge kick into the quad's outputs must die out
* through the followers' bootstrap loop, lo off and on
.include fixture.sp
.include trim.sp
.options method=gear
.param ifkick=0

* 20 fC into o_p and out of o_n in 100 ps
Ikick_p 0 xdut.o_p dc 0 pulse(0 {ifkick} 5n 20p 20p 80p 1)
Ikick_n xdut.o_n 0 dc 0 pulse(0 {ifkick} 5n 20p 20p 80p 1)

.control
foreach level 0 0.4472
  foreach size 0 200u
    alterparam alo = $level
    alterparam ifkick = $size
    reset
    save v(if_p) v(if_n)
    tran 2p 20n 0 2p
    write ifkick_{$level}_{$size}.raw v(if_p) v(if_n)
  end
end
.endc
.end
