* murmix detector alone: start-up from supply and det_en ramps against its operating point
.include ../spice/murmix_detect.sp
.options method=gear

* supplied: the supply starts at vdd (1) or at 0 (0). det_en follows the supply from the time
* the supply reaches level, rising in rise; the 1 ps lead makes level 0 follow from time 0
.param vdd=1.8
.param supplied=1 ramp=5u level=0 rise=1p
Vdd vdd 0 pwl(0 {supplied * vdd} {ramp} {vdd})
Ben drive 0 v = v(vdd) * min(1, max(0, (time + 1p - {ramp * level / vdd}) / {rise}))
Rdrive drive det_en 1k

* if pins at rest, det on the decision block's follower gate
Vif_p if_p 0 0.5
Vif_n if_n 0 0.5
Xdut vdd 0 det_en if_p if_n det murmix_detect
Cdet det 0 10f

.control
save v(det) i(vdd) v(xdut.sense)

let on_current = 0
let on_det = 0
let on_sense = 0
op
let on_current[0] = -i(vdd)
let on_det[0] = v(det)
let on_sense[0] = v(xdut.sense)
destroy all
let on_ua = 1e6 * on_current
let on_det_mv = 1e3 * on_det
let on_sense_mv = 1e3 * on_sense
print on_ua on_det_mv on_sense_mv

* supply over 1 ns and 5 us with det_en following it, det_en rising in 100 ps at 1.0, 1.3
* and 1.5 V of a 5 us supply ramp, and det_en over 1 us on a settled supply
compose supplies values 0 0 0 0 0 1
compose ramps values 1n 5u 5u 5u 5u 1n
compose levels values 0 0 1.0 1.3 1.5 0
compose rises values 1p 1p 100p 100p 100p 1u
compose stops values 1.001u 6u 6u 6u 6u 2u
let count = length(ramps)
let current_pct = vector(count)
let det_mv = vector(count)
let sense_mv = vector(count)
let index = 0
while index < count
  let value = supplies[index]
  alterparam supplied = $&value
  let value = ramps[index]
  alterparam ramp = $&value
  let value = levels[index]
  alterparam level = $&value
  let value = rises[index]
  alterparam rise = $&value
  let stop = stops[index]
  let begin = stop - 50n
  reset
  if supplies[index] > 0
    tran 1n $&stop 0 5n
  else
    tran 1n $&stop 0 5n uic
  end
  meas tran current avg i(vdd) from=$&begin to=$&stop
  meas tran reading avg v(det) from=$&begin to=$&stop
  meas tran held avg v(xdut.sense) from=$&begin to=$&stop
  let current_pct[index] = 100 * (-current / on_current - 1)
  let det_mv[index] = 1e3 * (reading - on_det)
  let sense_mv[index] = 1e3 * held
  let index = index + 1
  destroy all
end
print current_pct det_mv sense_mv

let start_current_pct = vecmax(abs(current_pct))
let start_det_mv = vecmax(abs(det_mv))
print start_current_pct start_det_mv
.endc
.end
