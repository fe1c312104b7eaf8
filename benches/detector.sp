* murmix detector readings at every code: an image tone from the rf source (tone = 0), or the
* injected square tone with the rf source silent (tone = 1)
.include rig.sp
.include listen.sp
.include trim.sp
.options method=gear klu

.param frf=1.2e9 tone=0 ftone=1.2e9
Vtone tone_source 0 pulse(0 1.8 0 50p 50p {0.5/ftone-50p} {1/ftone})
Rtone tone_source tone 200
Vclk clk 0 0
Vrst rst_n 0 {vdd}
Vsearch search 0 {vdd*tone}

.csparam injected={tone}

.control
set nfreqs=11
if injected > 0
  alterparam arf = 0
end
set fourgridsize=4096
* the step control keeps the trtol of 7 that ngspice would cut to 1 for the code models of the
* sequencer's stand-in, as in every bench without them
set xtrtol=7
set step = 0
while $step < 8
  alterparam code = $step
  reset
  save v(xdut.det) v(if_p) v(if_n)
  tran 5p 120n 0 5p
  meas tran det_code{$step}_mv avg v(xdut.det) from=110n to=120n
  let det_code{$step}_mv = det_code{$step}_mv * 1e3
  let residual_{$step} = v(if_p) - v(if_n)
  fourier 200e6 residual_{$step}
  print det_code{$step}_mv
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
