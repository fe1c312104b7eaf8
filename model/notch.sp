* murmix model parameters: the notch network with its coil, driven at the source nodes, every code
.include ../benches/parts.sp

.param vdd=1.8 code=0
Vdd vdd 0 {vdd}
Vc0 code0 0 {vdd*(code-2*floor(code/2))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 code2 0 {vdd*floor(code/4)}

* 1 A of differential-mode current, with a dc path far above the branch's impedance
Ix_p 0 x_p dc 0 ac 1
Ix_n 0 x_n dc 0 ac 1 180
Rx_p x_p 0 1g
Rx_n x_n 0 1g

Xdut x_p x_n ln_p ln_n code0 code1 code2 vdd 0 murmix_notch
Xln ln_p ln_n coil l={lnotch}

.control
optran 1 1 1 0 0 0
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac lin 111 0.8e9 3.0e9
  let z = (v(x_p) - v(x_n)) / 2
  wrdata notch{$code}.txt real(z) imag(z)
end
.endc
.end
