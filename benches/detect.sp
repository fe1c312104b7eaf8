* murmix detector alone: reading against the 400 MHz amplitude at the if pins
.include ../spice/murmix_detect.sp
.options method=gear

.param vdd=1.8
.param amp=20m step=0 cm=0 enable_from=1.8 enable_at=0 join_at=0 precharge=0 cap_enable=1 cap_phase=180
Vdd vdd 0 {vdd}
Ven det_en 0 pulse({enable_from} 1.8 {enable_at} 100p 100p 1 2)

* if pins as the followers leave them: dc level of the whole circuit at the corner
* (0.602, 0.322, 0.358 and 0.874 V at tt, ss_cold, ss_hot and ff_cold)
Bdc level 0 v = vdd > 1.9 ? 0.874 : (vdd > 1.7 ? 0.602 : 0.322 + 0.036 * (temper + 20) / 105)

* 400 MHz residual, 1 dB up from 200 to 300 ns when step is set
Bp drive_p level v = 0.5 * {amp} * (1 + {step} * 0.1220 * (u(time - 200n) - u(time - 300n))) * sin(2 * pi * 400e6 * time) + v(lines)
Bn drive_n level v = -0.5 * {amp} * (1 + {step} * 0.1220 * (u(time - 200n) - u(time - 300n))) * sin(2 * pi * 400e6 * time) + v(lines)

* common-mode lines at 400 and 800 MHz, 1.6 and 2.0 GHz, 5 mV each
Bcm lines 0 v = {cm} * 5m * (sin(2 * pi * 400e6 * time + 0.5) + sin(2 * pi * 800e6 * time + 1) + sin(2 * pi * 1.6e9 * time + 2) + sin(2 * pi * 2e9 * time))
Rs_p drive_p if_p 100
Rs_n drive_n if_n 100
Cif_p if_p 0 200f
Cif_n if_n 0 200f

Xdut vdd 0 det_en if_p if_n det murmix_detect

* decision input: follower gate, switch and hold, the hold precharged until join_at
Cgate det 0 20f
Vjoin join 0 pulse(0 1 {join_at} 10p 10p 1 2)
Bapart apart 0 v = 1 - v(join)
Sjoin det switched join 0 switch
Rswitch switched hold 500
Chold hold 0 3.3p
Spre hold precharged apart 0 switch
Vpre precharged 0 {precharge}
.model switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* second copy for the input capacitance, pins driven straight from ac sources
Vdd_cap vdd_cap 0 {vdd}
Ven_cap en_cap 0 {cap_enable * 1.8}
Vcap_p cap_p level dc 0 ac 0.5
Vcap_n cap_n level dc 0 ac 0.5 {cap_phase}
Xcap vdd_cap 0 en_cap cap_p cap_n det_cap murmix_detect
Cgate_cap det_cap 0 20f

.control
save v(det) v(hold) i(vdd)

* reading against amplitude, 1 dB apart from 10 to 35 mV (indices 3 to 14)
compose amps values 0 6 8 10 11.21 12.56 14.07 15.77 17.67 20 22.19 24.87 27.87 31.23 35 40 50 60
let count = length(amps)
let reading = vector(count)
let ripple = vector(count)
let supply = vector(count)
let index = 0
while index < count
  let value = amps[index]
  alterparam amp = {$&value}m
  reset
  tran 10p 100n 0 10p
  meas tran level avg v(det) from=60n to=100n
  meas tran high max v(det) from=90n to=100n
  meas tran low min v(det) from=90n to=100n
  meas tran current avg i(vdd) from=60n to=100n
  let reading[index] = level
  let ripple[index] = high - low
  let supply[index] = -current
  let index = index + 1
  destroy all
end
print amps reading ripple supply

let decibel = vector(count)
let index = 1
while index < count
  let decibel[index] = 20 * log10(amps[index] / 10)
  let index = index + 1
end
let slope = vector(count)
let index = 3
let slope_mv_db = 1e3
while index < 14
  let slope[index] = 1e3 * (reading[index + 1] - reading[index]) / (decibel[index + 1] - decibel[index])
  if slope[index] < slope_mv_db
    let slope_mv_db[0] = slope[index]
  end
  let index = index + 1
end
print slope
let slope_6_to_10_mv_db = 1e3 * (reading[3] - reading[1]) / (decibel[3] - decibel[1])
let rise_min_mv = 1e3
let index = 0
while index < count - 1
  let rise = 1e3 * (reading[index + 1] - reading[index])
  if rise < rise_min_mv
    let rise_min_mv[0] = rise
  end
  let index = index + 1
end
let det_0mv = reading[0]
let det_10mv = reading[3]
let det_20mv = reading[9]
let det_35mv = reading[14]
let det_40mv = reading[15]
let det_60mv = reading[17]
let ripple_mv = 1e3 * vecmax(ripple)
let on_ma = 1e3 * vecmax(supply)
let on_zero_ma = 1e3 * supply[0]
print slope_mv_db slope_6_to_10_mv_db rise_min_mv det_0mv det_10mv det_20mv det_35mv det_40mv det_60mv ripple_mv on_ma on_zero_ma
let slope_20 = 0.5e-3 * (slope[8] + slope[9])
let reading_20 = reading[9]

* common-mode lines on top of 20 mV
alterparam amp = 20m
alterparam cm = 1
reset
tran 10p 100n 0 10p
meas tran level avg v(det) from=60n to=100n
let cm_error_db = (level - reading_20) / slope_20
print cm_error_db
destroy all
alterparam cm = 0

* 1 dB step up at 200 ns and down at 300 ns from 10, 20 and 35 mV, read once every 800 MHz period
let settle_ns = 0
foreach start 10 20 35
  alterparam amp = {$start}m
  alterparam step = 1
  reset
  tran 10p 400n 0 10p
  let finals = vector(2)
  let bands = vector(2)
  let times = vector(2)
  meas tran upper avg v(det) from=280n to=300n
  meas tran lower avg v(det) from=380n to=400n
  let band = 0.1 * (upper - lower)
  foreach edge 200 300
    let last = 0
    let final = 0
    let sample = 0
    while sample < 16
      let at = ({$edge} + 80 + 1.25 * sample) * 1n
      meas tran point find v(det) at=$&at
      let final = final + point / 16
      let sample = sample + 1
    end
    let sample = 1
    while sample < 64
      let at = ({$edge} + 1.25 * sample) * 1n
      meas tran point find v(det) at=$&at
      if abs(point - final) > band
        let last = 1.25 * sample
      end
      let sample = sample + 1
    end
    echo "settle from $start mV, edge at $edge ns: $&last ns, band $&band V"
    if last > settle_ns
      let settle_ns[0] = last
    end
  end
  destroy all
end
alterparam step = 0
print settle_ns

* hold joined at 200 ns, precharged 100 mV above and below the reading at 20 mV
alterparam amp = 20m
alterparam join_at = 200n
let hold_ns = 0
foreach offset 0.1 -0.1
  let target = reading_20 + {$offset}
  alterparam precharge = $&target
  reset
  tran 10p 260n 0 10p
  meas tran final avg v(hold) from=250n to=260n
  let error = abs(v(hold) - final)
  meas tran crossing when error=0.5m cross=last
  let joined = (crossing - 200n) * 1e9
  echo "hold from $offset V: $&joined ns"
  if joined > hold_ns
    let hold_ns[0] = joined
  end
  destroy all
end
alterparam join_at = 0
print hold_ns

* det_en rising at 20 ns with 20 mV at the pins
alterparam enable_from = 0
alterparam enable_at = 20n
reset
tran 10p 400n 0 10p
let final = 0
let sample = 0
while sample < 16
  let at = (380 + 1.25 * sample) * 1n
  meas tran point find v(det) at=$&at
  let final = final + point / 16
  let sample = sample + 1
end
let band = 0.1 * slope_20
let startup_ns = 0
let sample = 1
while sample < 288
  let at = (20 + 1.25 * sample) * 1n
  meas tran point find v(det) at=$&at
  if abs(point - final) > band
    let startup_ns = 1.25 * sample
  end
  let sample = sample + 1
end
print startup_ns
destroy all

* det_en low
alterparam enable_at = 1
reset
tran 10p 100n 0 10p
meas tran current avg i(vdd) from=50n to=100n
meas tran held max v(det) from=50n to=100n
let off_ua = -1e6 * current
let det_off_mv = 1e3 * held
print off_ua det_off_mv
destroy all

* input capacitance of each pin at 400 MHz: differential and common-mode drive, and off
save i(vcap_p)
let cin_ff = 0
let cin_cm_ff = 0
let cin_off_ff = 0
alterparam enable_from = 1.8
alterparam enable_at = 0
reset
ac lin 1 400e6 400e6
let cin_ff[0] = 1e15 * abs(imag(i(vcap_p))) / (2 * pi * 400e6 * 0.5)
destroy all
alterparam cap_phase = 0
reset
ac lin 1 400e6 400e6
let cin_cm_ff[0] = 1e15 * abs(imag(i(vcap_p))) / (2 * pi * 400e6 * 0.5)
destroy all
alterparam cap_enable = 0
alterparam cap_phase = 180
reset
ac lin 1 400e6 400e6
let cin_off_ff[0] = 1e15 * abs(imag(i(vcap_p))) / (2 * pi * 400e6 * 0.5)
print cin_ff cin_cm_ff cin_off_ff
.endc
.end
