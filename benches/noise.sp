* murmix ssb noise figure, an estimate from .noise
* ngspice has no periodic noise analysis, so the estimate is put together from small-signal runs
* and one transient of each tone, and measure/noise.py adds the parts.
* front end: .noise at the source nodes at 2.0 GHz and at 1.2 GHz with the quad at balance, each
* a noise factor against the rf source's own part. the 1.2 GHz part reaches the if along the
* image tone's path, so it is scaled by the image conversion gain over the wanted gain, both from
* the transients below.
* quad and if stage: .noise of the if output at 400 MHz with the quad held at 16 phases of the
* lo cycle, by current into the switches' bias resistors (the lo pins are ac coupled), sized from
* the gates' lo peak in the wanted transient and the resistors' value at the corner. their part
* is averaged over the phases and referred to the input by the wanted conversion gain.
* the source is taken at 290 K, as a noise figure defines it.
* the former figure (front end doubled, quad at balance) is printed beside it as a bound.
.include fixture.sp
.include trim.sp
.options sparse method=gear

Ihold_p 0 xdut.xquad.gl_p dc 0
Ihold_n xdut.xquad.gl_n 0 dc 0

.control
set nfreqs=11
set fourgridsize=4096
foreach tone 2000 1200
  alterparam frf = {$tone}e6
  reset
  save v(if_p) v(if_n) v(sp) v(sn) v(vdd) i(vdd) v(xdut.xquad.gl_p) v(xdut.xquad.gl_n)
  tran 5p 80n 0 5p
  let if_{$tone} = v(if_p) - v(if_n)
  let source_{$tone} = v(sp) - v(sn)
  let power_{$tone} = -v(vdd) * i(vdd)
  fourier 200e6 if_{$tone} source_{$tone} power_{$tone}
  if $tone = 2000
    let gates = v(xdut.xquad.gl_p) - v(xdut.xquad.gl_n)
    meas tran gate_top max gates from=75n to=80n
    meas tran gate_bottom min gates from=75n to=80n
    let gate_peak = (gate_top - gate_bottom) / 4
    set gate_peak = "$&gate_peak"
  end
  let cut-tstart = 64n
  let cut-tstop = 70n
  cutout
  let early_{$tone} = v(if_p) - v(if_n)
  fourier 200e6 early_{$tone}
end

* bias resistors at the corner, from a 10 uA step into each gate
reset
op
let gates_idle = v(xdut.xquad.gl_p) - v(xdut.xquad.gl_n)
set gates_idle = "$&gates_idle"
alter ihold_p dc = 10u
alter ihold_n dc = 10u
op
let bias_ohm = (v(xdut.xquad.gl_p) - v(xdut.xquad.gl_n) - $gates_idle) / 20u
set bias_ohm = "$&bias_ohm"
echo "gate_peak = $gate_peak"
echo "bias_ohm = $bias_ohm"

noise v(xdut.x_p,xdut.x_n) vrf_p lin 1 2e9 2e9 1
write front_2000.raw all
noise v(xdut.x_p,xdut.x_n) vrf_p lin 1 1.2e9 1.2e9 1
write front_1200.raw all

set phase = 0
while $phase < 16
  let hold = $gate_peak / $bias_ohm * cos(2 * 3.14159265 * $phase / 16)
  alter ihold_p dc = hold
  alter ihold_n dc = hold
  noise v(if_p,if_n) vrf_p lin 1 400e6 400e6 1
  write stage_{$phase}.raw all
  let next = $phase + 1
  set phase = "$&next"
end
.endc
.end
