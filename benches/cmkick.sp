* murmix common-mode stability: a kick under both rf legs must die out, lo off and on
.include fixture.sp
.include trim.sp
.options method=gear

.control
* lo off, then on, each with and without the kick
foreach level 0 0.4472
  foreach size 0 0.1
    alterparam alo = $level
    alterparam kick = $size
    reset
    save v(ls_p) v(ls_n) v(xdut.x_p) v(xdut.x_n)
    tran 2p 20n 0 2p
    write kick_{$level}_{$size}.raw v(ls_p) v(ls_n) v(xdut.x_p) v(xdut.x_n)
  end
end
.endc
.end
