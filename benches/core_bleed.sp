* murmix bleeders alone: dc current of each side, drains held at the source-node voltage
.include ../spice/murmix_bleed.sp
.include ../spice/murmix_bias.sp

.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 50u

* the quad's sources stand at about 0.6 V with the lo running
Vx_p x_p 0 0.6
Vx_n x_n 0 0.6

Xdut vdd x_p x_n vbp vbc murmix_bleed
Xbias vdd iref vbn vbp vbc vb_gm vb_lo 0 murmix_bias

.control
optran 1 1 1 0 0 0
op
let side_p = 1e3 * i(vx_p)
let side_n = 1e3 * i(vx_n)
let bleed_min_ma = min(side_p, side_n)
let bleed_max_ma = max(side_p, side_n)
let bleed_mismatch_ua = 1e3 * abs(side_p - side_n)
print bleed_min_ma bleed_max_ma bleed_mismatch_ua
.endc
.end
