* murmix code step: the detector's reading after one bank bit of the notch code moves, tone injected
.include rig.sp
.include stepview.sp
.include trim.sp
.options method=gear

.param frf=1.2e9 arf=0 next=0 stepped=150n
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
  tran 10p 350n 0 10p
  meas tran before avg v(xdut.det) from=130n to=150n
  meas tran final avg v(xdut.det) from=330n to=350n
  let error = abs(v(xdut.det) - final)
  let outside = (error gt 1m) * (time gt 150n) * time
  let step_bit{$bit}_mv = 1e3 * (final - before)
  let settle = max(0, vecmax(outside) - 150n) * 1e9
  let settle_bit{$bit}_ns = settle
  print step_bit{$bit}_mv settle_bit{$bit}_ns
  if settle > $worst
    set worst = "$&settle"
  end
  destroy all
end
let settle_ns = $worst
let settle_clocks = ceil((settle_ns - 10) / 20)
print settle_ns settle_clocks
.endc
.end
