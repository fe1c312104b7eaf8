* murmix code step: the detector's reading after one bank bit of the notch code moves, tone injected
.include rig.sp
.include stepview.sp
.include trim.sp
.options method=gear

.param frf=1.2e9 arf=0 next=0 stepped=390.2n
Vtone tone_source 0 pulse(0 1.8 0 50p 50p {0.5/1.2e9-50p} {1/1.2e9})
Rtone tone_source tone 200
Vclk clk 0 0
Vrst rst_n 0 {vdd}
Vsearch search 0 {vdd}

.control
let trimmed = $best
print trimmed
set worst = 0
foreach bit 4 1
  let from = $best
  let high = floor(from / {$bit}) - 2 * floor(from / (2 * {$bit}))
  let to = from + {$bit} * (1 - 2 * high)
  alterparam next = $&to
  reset
  save v(xdut.det)
  tran 10p 610n 0 10p

  * readings at the falling clock edges where the comparator would decide, the code set at 390 ns
  let reading = vector(11)
  let clocks = 0
  while clocks < 11
    let at = (390 + 20 * clocks + 10) * 1n
    meas tran point find v(xdut.det) at=$&at
    let reading[clocks] = point
    let clocks = clocks + 1
  end
  meas tran before find v(xdut.det) at=385n
  let final = (reading[9] + reading[10]) / 2
  let step_bit{$bit}_mv = 1e3 * (final - before)
  let count = 10
  while count > 0
    if abs(reading[count - 1] - final) > 1m
      break
    end
    let count = count - 1
  end
  let settle_bit{$bit}_clocks = count
  print step_bit{$bit}_mv settle_bit{$bit}_clocks
  if count > $worst
    set worst = "$&count"
  end
  destroy all
end
let settle_clocks = $worst
print settle_clocks
.endc
.end
