* murmix notch alone: zeros of the highest and lowest code, driven at the source nodes
.include ../spice/murmix_notch.sp
.include parts.sp

.param vdd=1.8 code=0
Vdd vdd 0 {vdd}
Vc0 code0 0 {vdd*(code-2*floor(code/2))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 code2 0 {vdd*floor(code/4)}

* the rest of the source node: signal current, the quad's input resistance at balance
* to its dc level, and the capacitance of pair, quad and bleeder
Ix_p 0 x_p dc 0 ac 0.5
Ix_n 0 x_n dc 0 ac 0.5 180
Rx_p x_p xdc 270
Rx_n x_n xdc 270
Vxdc xdc 0 0.6
Cx_p x_p 0 0.2p
Cx_n x_n 0 0.2p

Xdut x_p x_n ln_p ln_n code0 code1 code2 vdd 0 murmix_notch
Xln ln_p ln_n coil l={lnotch}

.control
optran 1 1 1 0 0 0
alterparam code = 0
reset
ac lin 241 1.0e9 2.2e9
let slope = deriv(mag(v(x_p) - v(x_n)))
meas ac zero_top when slope=0 rise=1
set top = "$&zero_top"
alterparam code = 7
reset
ac lin 241 1.0e9 2.2e9
let slope = deriv(mag(v(x_p) - v(x_n)))
meas ac zero_bottom when slope=0 rise=1
let zero_top_mhz = $top / 1e6
let zero_bottom_mhz = zero_bottom / 1e6
print zero_top_mhz zero_bottom_mhz
.endc
.end
