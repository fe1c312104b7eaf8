* murmix search mode changes: no tone, reset and search falling mid-search, the tone with search low
.include rig.sp
.include ../spice/murmix_search.sp
.options method=gear klu

* case 1 no tone, 2 reset at the event, 3 search falling at the event, 4 search raised late.
* the pins hold code 7, where the search bench starts at tt
.param case=1 code=7 arf=0 ftone=1.2e9 released=25n event=700n raised=145n
.param toned={case == 1 ? 0 : 1.8}
.param reset_at={case == 2 ? event : 10u}
.param search_from={case == 4 ? 0 : vdd}
.param search_to={case == 3 ? 0 : vdd}
.param search_at={case == 3 ? event : raised}

* image tone from the synthesizer, 50 ps edges from 200 ohm
Vtone tone_source 0 pulse(0 {toned} 0 50p 50p {0.5/ftone-50p} {1/ftone})
Rtone tone_source tone 200

* 50 MHz clock, reset released between two rising edges
Vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vrst rst_n 0 pwl(0 0 {released} 0 {released+100p} {vdd} {reset_at} {vdd} {reset_at+100p} 0)
Vsearch search 0 pwl(0 {search_from} {search_at} {search_from} {search_at+100p} {search_to})

* done delayed by about 25 ns, so the run stops after the tone is off
Rlate done late 10k
Clate late 0 1p

.csparam case={case}
.csparam pins={code}
.csparam released={released}
.csparam event={event}

.control
set num_threads=1
save v(done) v(late) v(code_q0) v(code_q1) v(code_q2) v(xdut.tone_en) v(xdut.det_en) v(rst_n) v(search)
+ v(if_p) v(if_n)

* run length: the whole search, 100 ns past the event while the first visit's code is on, or up to
* the first compare of the pins' code with the tone. the step control keeps the trtol of 7 that
* ngspice would cut to 1 for the code models, as in the search bench
set xtrtol=7
if case = 1
  stop when v(late) > 1.4
  tran 10p 2.2u 0 20p
end
if case = 2
  tran 10p 800n 0 20p
end
if case = 3
  tran 10p 800n 0 20p
end
if case = 4
  tran 10p 510n 0 20p
end

let pin0 = pins - 2 * floor(pins / 2)
let pin1 = floor(pins / 2) - 2 * floor(pins / 4)
let pin2 = floor(pins / 4)
let bit0 = v(code_q0) gt 0.9
let bit1 = v(code_q1) gt 0.9
let bit2 = v(code_q2) gt 0.9
let applied = bit0 + 2 * bit1 + 4 * bit2
let last = length(time) - 1

if case = 1
  let raised = (v(done) gt 0.9) + 0
  let waiting = time + (1 - raised)
  let done_ns = (vecmin(waiting) - released) * 1e9
  let code = applied[last]
  let done = raised[last]
  let tone_after = v(xdut.tone_en)[last]
  print code done_ns done tone_after
end

* code, tone and detector after the event, and the time to the last code bit that differs from the pins
if (case eq 2) or (case eq 3)
  if case = 2
    meas tran fell when v(rst_n)=0.9 fall=1
  else
    meas tran fell when v(search)=0.9 fall=1
  end
  let before = (time gt (event - 5n)) * (time lt (event - 1n))
  let code_before = vecmax(applied * before)
  let code_after = applied[last]
  let tone_en_after = v(xdut.tone_en)[last]
  let det_en_after = v(xdut.det_en)[last]
  let differs = (bit0 ne pin0) + (bit1 ne pin1) + (bit2 ne pin2) gt 0
  let back_ns = (vecmax(time * differs * (time gt fell)) - fell) * 1e9
  print code_before code_after tone_en_after det_en_after back_ns
end

* the 400 MHz line of the if over one clock period, idle before search rises, and at the pins' code
* with the tone on, 100 ns after the tone starts and before its first compare
if case = 4
  let ifd = v(if_p) - v(if_n)
  let angle = 2 * pi * 400e6 * time
  let ifd_sin = ifd * sin(angle)
  let ifd_cos = ifd * cos(angle)
  meas tran idle_sin avg ifd_sin from=120n to=140n
  meas tran idle_cos avg ifd_cos from=120n to=140n
  meas tran search_sin avg ifd_sin from=490n to=510n
  meas tran search_cos avg ifd_cos from=490n to=510n
  meas tran idle_tone_en avg v(xdut.tone_en) from=120n to=140n
  meas tran search_tone_en avg v(xdut.tone_en) from=490n to=510n
  let window = (time gt 490n) * (time lt 510n)
  let search_code = vecmax(applied * window)
  let idle_if400_mv = 2e3 * sqrt(idle_sin^2 + idle_cos^2)
  let search_if400_mv = 2e3 * sqrt(search_sin^2 + search_cos^2)
  let idle_below_search_db = db(search_if400_mv / idle_if400_mv)
  print search_code idle_if400_mv search_if400_mv idle_below_search_db
end
.endc
.end
