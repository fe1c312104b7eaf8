* murmix tone injector: the injected image against a -25 dBm source tone, a sine through the same capacitors, the leak with tone_en low, and the tone pin held still with tone_en high
.include rig.sp
.include listen.sp
.include trim.sp
.options method=gear

.param frf=1.2e9 arf=0 ftone=1.2e9 running=0 enabled=0 held=0
.param rsine=1e12 mean_p=0 sin_p=0 cos_p=0 mean_n=0 sin_n=0 cos_n=0

* image tone from the synthesizer, 50 ps edges from 200 ohm
* held steps the still pin to that level at 10 ns, after tone_en rises, and keeps it there
Vtone tone_step 0 pulse(0 {1.8*running} 0 50p 50p {0.5/ftone-50p} {1/ftone})
Vstep tone_source tone_step pulse(0 {held} 10n 50p 50p 1 2)
Rtone tone_source tone 200
Vclk clk 0 0
Vrst rst_n 0 {vdd}

* search raised after 1 ns, so the plates start from their hold at vss as in a search
Vsearch search 0 pwl(0 0 1n 0 1.1n {vdd*enabled})

* sine run: the fundamental of each plate from the tone run is forced onto the injector's own
* plates while its drivers are off. rsine stays at 1e12 ohm in the other runs, so the feed is open.
Vsin_p wave_p 0 sin({mean_p} {sin_p} {ftone})
Vcos_p feed_p wave_p sin(0 {cos_p} {ftone} 0 0 90)
Rsine_p feed_p xdut.xinject.plate_p {rsine}
Vsin_n wave_n 0 sin({mean_n} {sin_n} {ftone})
Vcos_n feed_n wave_n sin(0 {cos_n} {ftone} 0 0 90)
Rsine_n feed_n xdut.xinject.plate_n {rsine}

* second injector on its own supply, for its current and for the load that its pins present
Vinj vinj 0 {vdd}
Vtone_alone tone_alone_source 0 pulse(0 {1.8*running} 0 50p 50p {0.5/ftone-50p} {1/ftone})
Rtone_alone tone_alone_source tone_alone 200
Vpin_p pin_p 0 dc 0 ac 0.5
Vpin_n pin_n 0 dc 0 ac 0.5 180
Xalone vinj 0 tone_alone search pin_p pin_n murmix_inject

.control
set num_threads=1
set nfreqs=11
set fourgridsize=4096

* tone runs: injected, -25 dBm from the source with the injector off, tone running with tone_en low
foreach index 0 1 2
  if $index = 0
    set run = tone
    alterparam running = 1
    alterparam enabled = 1
    alterparam arf = 0
  end
  if $index = 1
    set run = source
    alterparam running = 0
    alterparam enabled = 0
    alterparam arf = 25.149m
  end
  if $index = 2
    set run = leak
    alterparam running = 1
    alterparam enabled = 0
    alterparam arf = 0
  end
  reset
  save v(if_p) v(if_n) v(sp) v(sn) i(vinj) v(xdut.xinject.plate_p) v(xdut.xinject.plate_n)
  tran 5p 80n 0 5p

  let if_{$run} = v(if_p) - v(if_n)
  let source_{$run} = v(sp) - v(sn)
  let supply_{$run} = -i(vinj)
  fourier 200e6 if_{$run} source_{$run} supply_{$run}

  * plate fundamentals over the last 5 ns, for the sine run
  if $index = 0
    let angle = 2 * pi * 1.2e9 * time
    let plate_p_sin = v(xdut.xinject.plate_p) * sin(angle)
    let plate_p_cos = v(xdut.xinject.plate_p) * cos(angle)
    let plate_n_sin = v(xdut.xinject.plate_n) * sin(angle)
    let plate_n_cos = v(xdut.xinject.plate_n) * cos(angle)
    meas tran plate_p_mean avg v(xdut.xinject.plate_p) from=75n to=80n
    meas tran plate_n_mean avg v(xdut.xinject.plate_n) from=75n to=80n
    meas tran plate_p_sin_avg avg plate_p_sin from=75n to=80n
    meas tran plate_p_cos_avg avg plate_p_cos from=75n to=80n
    meas tran plate_n_sin_avg avg plate_n_sin from=75n to=80n
    meas tran plate_n_cos_avg avg plate_n_cos from=75n to=80n
    set wave_p_mean = "$&plate_p_mean"
    set wave_n_mean = "$&plate_n_mean"
    let value = 2 * plate_p_sin_avg
    set wave_p_sin = "$&value"
    let value = 2 * plate_p_cos_avg
    set wave_p_cos = "$&value"
    let value = 2 * plate_n_sin_avg
    set wave_n_sin = "$&value"
    let value = 2 * plate_n_cos_avg
    set wave_n_cos = "$&value"
    let plate_line_v = 2 * sqrt(plate_p_sin_avg^2 + plate_p_cos_avg^2)
    print plate_line_v
  end

  let cut-tstart = 64n
  let cut-tstop = 70n
  cutout
  let early_{$run} = v(if_p) - v(if_n)
  fourier 200e6 early_{$run}
end

* tone pin held at 0 V, and stepped to 1.8 V and held, with tone_en high, as in a search with no tone
alterparam running = 0
alterparam enabled = 1
alterparam arf = 0
foreach level 0 1.8
  if $level = 0
    set run = low
  else
    set run = high
  end
  alterparam held = $level
  reset
  save v(if_p) v(if_n) v(xdut.xinject.plate_p) v(xdut.xinject.plate_n)
  tran 5p 400n 0 5p
  meas tran plate_p_pp pp v(xdut.xinject.plate_p) from=200n to=400n
  meas tran plate_n_pp pp v(xdut.xinject.plate_n) from=200n to=400n
  let still_{$run}_plate_mv = max(plate_p_pp, plate_n_pp) * 1e3
  print still_{$run}_plate_mv
  let if_still_{$run} = v(if_p) - v(if_n)
  fourier 200e6 if_still_{$run}
end
alterparam held = 0

* load on each rf pin at 2 GHz with tone_en low, as a capacitance and a parallel resistance
alterparam running = 0
alterparam enabled = 0
alterparam arf = 0
reset
save v(pin_p) i(vpin_p)
ac lin 1 2e9 2e9
let admittance = -vpin_p#branch / v(pin_p)
let off_pin_ff = imag(admittance) / (2 * pi * 2e9) * 1e15
let off_pin_kohm = 1 / real(admittance) / 1e3
print off_pin_ff off_pin_kohm

* sine of the same fundamental through the same capacitors, tone still and drivers off
alterparam rsine = 1
alterparam mean_p = $wave_p_mean
alterparam sin_p = $wave_p_sin
alterparam cos_p = $wave_p_cos
alterparam mean_n = $wave_n_mean
alterparam sin_n = $wave_n_sin
alterparam cos_n = $wave_n_cos
reset
save v(if_p) v(if_n)
tran 5p 80n 0 5p
let if_sine = v(if_p) - v(if_n)
fourier 200e6 if_sine
let cut-tstart = 64n
let cut-tstop = 70n
cutout
let early_sine = v(if_p) - v(if_n)
fourier 200e6 early_sine
.endc
.end
