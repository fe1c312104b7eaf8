.control
* no transient operating point, so a failed bias stops the deck
optran 1 1 1 0 0 0

* notch of the source-node impedance at every code. the target is 1.24 GHz, not
* the image, because the quad also carries the image to 2.0 GHz at the source
* nodes (3.2 - 1.2 GHz), which a frozen-quad ac run cannot see. the transient
* code sweep (make codesweep) puts the best rejection there at every corner.
set step = 0
set best = -1
set bestdist = 1e12
set previous = 1e12
while $step < 8
  alterparam code = $step
  reset
  ac lin 131 0.9e9 2.2e9
  let ratio = mag((v(xdut.x_p)-v(xdut.x_n))/(v(xdut.xgm.g_p)-v(xdut.xgm.g_n)-v(ls_p)+v(ls_n)))
  let slope = deriv(ratio)
  meas ac zero when slope=0 rise=1
  if zero > $previous * 0.995
    echo "Error: notch code $step does not lower the zero below $previous Hz"
  end
  let distance = abs(zero - 1.24e9)
  if distance < $bestdist
    set bestdist = "$&distance"
    set best = $step
    set bestzero = "$&zero"
  end
  set previous = "$&zero"
  let next = $step + 1
  set step = "$&next"
end

* the code whose zero lies nearest the target
let code = $best
let notch_mhz = $bestzero / 1e6
print code notch_mhz
alterparam code = $best
.endc
