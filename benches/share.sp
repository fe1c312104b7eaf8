* murmix current share: the quad's part of the pair's signal current at 2.0 and 1.2 GHz
* the lo pins are ac coupled, so the deck holds the quad in one state by current into
* its gates (about the lo peak across the 10k bias resistors), and shorts the if nodes
* for ac through sense sources. the pair's current is taken as gm times its gate-source
* voltage, which leaves out the few per cent through cgd. the @m probe of gm names
* a schematic device, so the bench runs only with --schematic once the
* transconductor is drawn and extracted.
.include fixture.sp
.include trim.sp

Ihold_p 0 xdut.xquad.gl_p dc 45u
Ihold_n xdut.xquad.gl_n 0 dc 45u
Cshort_p xdut.o_p sense_p 1u
Cshort_n xdut.o_n sense_n 1u
Vsense_p sense_p 0 0
Vsense_n sense_n 0 0

.control
set step = 0
while $step < 8
  alterparam code = $step
  reset
  op
  let gm = @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[gm]
  set gm = "$&gm"
  ac lin 5 1.2e9 2.0e9
  let pair = $gm * (v(xdut.xgm.g_p) - v(ls_p) - v(xdut.xgm.g_n) + v(ls_n))
  let share = db((i(vsense_p) - i(vsense_n)) / pair)
  meas ac share_rf_code{$step}_db find share at=2.0e9
  meas ac share_image_code{$step}_db find share at=1.2e9
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
