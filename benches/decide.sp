* murmix decision block alone: decision threshold around a hold sampled at 0.4 V
.include ../spice/murmix_decide.sp

.param vdd=1.8 level=0.4 top=6m step=0.25m start=90.2n

* clock, rising edges at 10 ns + k 20 ns
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Ven det_en 0 pwl(0 0 2n 0 2.1n {vdd})

* sequencer outputs, 0.2 ns after each rising edge: sample from 30 to 70 ns, then swap low for
* the first compare of each step and high for the second
Vsample sample 0 pwl(0 0 30.2n 0 30.3n {vdd} 70.2n {vdd} 70.3n 0)
Vswap swap 0 pulse(0 {vdd} 110.2n 100p 100p 19.9n 40n)

* detector follower: the level while sampled, then a staircase down from 6 mV above it in
* 0.25 mV steps of two clocks, each with a 1 ns ramp
Bdet detsrc 0 v = level + (top + step) * min(1, max(0, (time - 75e-9) / 1e-9))
+ - step * (floor(max(0, (time - start) / 40e-9))
+ + min(1, 40 * (max(0, (time - start) / 40e-9) - floor(max(0, (time - start) / 40e-9)))))
Rdet detsrc det 100

Xdut vdd 0 det_en det sample swap clk cmp murmix_decide
Ccmp cmp 0 10f

* the comparator resolves fractions of a mV under a kick of 0.15 V on its inputs, and at the
* default tolerance single compares near the threshold came out at random
.option reltol=1e-4

.control
save v(xdut.hold) v(det) v(cmp) v(vdd)
tran 0.1n 2652n
linearize v(xdut.hold) v(det) v(cmp) v(vdd)
let logic = v(cmp) gt (v(vdd) / 2)
let hold = v(xdut.hold)[895]
let hold_error_mv = 1000 * (hold - 0.4)

* compare n of step k is read 3 ns before the rising edge at 110 + 40 k + 20 n ns
let threshold = 1
let reversals = 0
let setup = 10
let after = 10
let k = 0
while k lt 64
  let low = 0
  let high = 0
  let n = 0
  while n lt 2
    let edge = 110 + 40 * k + 20 * n
    let read = logic[(edge - 3) * 10]
    let final = logic[edge * 10]
    let changed = (logic ne final) * (time ge ((edge - 10) * 1e-9)) * (time le (edge * 1e-9))
    let last = vecmax(changed * time)
    if last gt 0
      if edge - last * 1e9 lt setup
        let setup = edge - last * 1e9
      end
    end
    let changed = (logic ne final) * (time ge (edge * 1e-9)) * (time le ((edge + 2) * 1e-9))
    let first = vecmin(time + (1 - changed))
    if first lt 1
      if first * 1e9 - edge lt after
        let after = first * 1e9 - edge
      end
    end
    if n eq 0
      let low = read
    else
      let high = read
    end
    let n = n + 1
  end
  let lower = low * (1 - high)
  if threshold eq 1
    if lower eq 1
      let threshold = v(det)[(edge - 3) * 10] - hold
    end
  else
    if lower eq 0
      let reversals = reversals + 1
    end
  end
  let k = k + 1
end

* no step said lower: beyond the sweep, which fails the row
if threshold eq 1
  let threshold = 0.099
end
let threshold_mv = 1000 * threshold
let error_mv = abs(threshold_mv)
let cmp_setup_ns = setup
let cmp_after_ns = after
print hold_error_mv threshold_mv error_mv reversals cmp_setup_ns cmp_after_ns
.endc
.end
