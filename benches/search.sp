* murmix start-up search: the sequencer's rtl in d_cosim, lo running, rf silent
.include rig.sp
.include ../spice/murmix_search.sp
.options method=gear klu

.param ftone=1.2e9 released=25n arf=0

* image tone from the synthesizer, 50 ps edges from 200 ohm
Vtone tone_source 0 pulse(0 1.8 0 50p 50p {0.5/ftone-50p} {1/ftone})
Rtone tone_source tone 200

* 50 MHz clock, reset released between two rising edges, search asserted from the start
Vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vrst rst_n 0 pwl(0 0 {released} 0 {released+100p} {vdd})
Vsearch search 0 {vdd}

* done seen about 25 ns late, to stop the run once the tone is off
Rlate done late 10k
Clate late 0 1p

.control
set nfreqs=11
set fourgridsize=4096
save v(xdut.det) v(xdut.swap) v(xdut.sample) v(xdut.tone_en) v(done) v(late) v(code_q0) v(code_q1)
+ v(code_q2) v(if_p) v(if_n)
stop when v(late) > 1.4
* ngspice cuts the step control's trtol from 7 to 1 once a code model is in the circuit; the
* search keeps 7, the value of every other bench, with steps of at most 20 ps (31 a lo period)
set xtrtol=7
tran 10p 2.4u 0 20p

meas tran finished when v(done)=0.8 rise=1
let done_ns = (finished - 25n) * 1e9
let last = length(v(done)) - 1
let code = (v(code_q0)[last] gt 0.8) + 2 * (v(code_q1)[last] gt 0.8) + 4 * (v(code_q2)[last] gt 0.8)
let tone_after = v(xdut.tone_en)[last]
print done_ns code tone_after

* the baseline, held with the tone off before the first sample closes, then the pins' code, held
* with the tone before the second, then each visit's compare with swap low; the first swap is the
* check of the tone against the baseline
meas tran opened when v(xdut.sample)=0.8 fall=1
let at = opened - 10n
meas tran reading find v(xdut.det) at=$&at
let baseline_det_mv = reading * 1e3
print baseline_det_mv
meas tran opened when v(xdut.sample)=0.8 fall=2
let at = opened - 10n
meas tran bit0 find v(code_q0) at=$&at
meas tran bit1 find v(code_q1) at=$&at
meas tran bit2 find v(code_q2) at=$&at
meas tran reading find v(xdut.det) at=$&at
let visit0_code = (bit0 gt 0.8) + 2 * (bit1 gt 0.8) + 4 * (bit2 gt 0.8)
let visit0_det_mv = reading * 1e3
print visit0_code visit0_det_mv

set visit = 1
while $visit < 8
  let edge = $visit + 1
  meas tran swapped when v(xdut.swap)=0.8 rise=$&edge
  let at = swapped - 10n
  meas tran bit0 find v(code_q0) at=$&at
  meas tran bit1 find v(code_q1) at=$&at
  meas tran bit2 find v(code_q2) at=$&at
  meas tran reading find v(xdut.det) at=$&at
  let visit{$visit}_code = (bit0 gt 0.8) + 2 * (bit1 gt 0.8) + 4 * (bit2 gt 0.8)
  let visit{$visit}_det_mv = reading * 1e3
  print visit{$visit}_code visit{$visit}_det_mv
  let next = $visit + 1
  set visit = "$&next"
end
.endc
.end
