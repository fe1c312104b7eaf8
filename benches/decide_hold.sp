* murmix decision block alone: hold movement over 16 swaps, pedestal, droop and supply current
.include ../spice/murmix_decide.sp

.param vdd=1.8 level=0.2 on=1

* clock, rising edges at 10 ns + k 20 ns
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd*on} 10n 100p 100p 9.9n 20n)
Ven det_en 0 pwl(0 0 2n 0 2.1n {vdd*on})

* sequencer outputs, 0.2 ns after each rising edge. sample is held from the edge at 10 ns to
* the one at 50 ns and again from 410 to 450 ns, and swap toggles at every edge from 90 ns on.
Vsample sample 0 pwl(0 0 10.2n 0 10.3n {vdd*on} 50.2n {vdd*on} 50.3n 0 410.2n 0 410.3n {vdd*on} 450.2n {vdd*on} 450.3n 0)
Vswap swap 0 pulse(0 {vdd*on} 90.2n 100p 100p 19.9n 40n)

* detector follower: 100 mV above the level, at the level for the first sample, and back above
* it from 70 ns on, so the second sample takes a 100 mV step up
Vdet detsrc 0 pwl(0 {level+0.1} 10.2n {level+0.1} 10.3n {level} 70.2n {level} 70.3n {level+0.1})
Rdet detsrc det 100

Xdut vdd 0 det_en det sample swap clk cmp murmix_decide
Ccmp cmp 0 10f

.control
save v(xdut.hold) v(det) v(cmp) v(vdd) i(vdd)
let movement = vector(2)
let pedestal = vector(2)
let droop = vector(2)
let settle = vector(2)
let wrong = vector(2)
let idd = vector(2)
let run = 0
foreach value 0.2 0.6
  alterparam level = $value
  reset
  tran 0.1n 1970n
  linearize v(xdut.hold) v(det) v(cmp) v(vdd) i(vdd)
  let hold = v(xdut.hold)
  let settle_down = abs(hold[495] - v(det)[495])
  let pedestal_first = abs(hold[695] - hold[495])
  let settle_up = abs(hold[4495] - v(det)[4495])
  let pedestal_second = abs(hold[4695] - hold[4495])
  let settle[run] = 1000 * max(settle_down, settle_up)
  let pedestal[run] = 1000 * max(pedestal_first, pedestal_second)
  let movement[run] = 1000 * abs(hold[4095] - hold[695])
  let droop[run] = 1000 * abs(hold[19695] - hold[4695])

  * det is 100 mV above the hold: cmp must read 0 after a swap-low compare and 1 after a swap-high one
  let count = 0
  let edge = 5
  while edge lt 21
    let index = (10 + 20 * edge - 3) * 10
    let bit = v(cmp)[index] gt (v(vdd)[index] / 2)
    let high = floor(edge / 2) * 2 ne edge
    if bit ne high
      let count = count + 1
    end
    let edge = edge + 1
  end
  let wrong[run] = count
  let idd[run] = -1e6 * mean(i(vdd)[10000,11999])
  setplot tran1
  destroy all
  let run = run + 1
end
let movement_mv = vecmax(movement)
let pedestal_mv = vecmax(pedestal)
let droop_mv = vecmax(droop)
let settle_mv = vecmax(settle)
let wrong_compares = vecmax(wrong)
let idd_on_ua = vecmax(idd)
print movement pedestal droop
print movement_mv pedestal_mv droop_mv settle_mv wrong_compares idd_on_ua

* off: det_en and every input low
alterparam on = 0
reset
tran 1n 300n
meas tran idd_off avg i(vdd) from=200n to=300n
let idd_off_ua = -1e6 * idd_off
print idd_off_ua
.endc
.end
