* murmix quad alone: commutation of a 2.0 GHz current into the if loads, lo 0 dBm at 1.6 GHz
.include ../spice/murmix_quad.sp
.include ../spice/murmix_ifout.sp
.include ../spice/murmix_bias.sp

.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 50u

* transconductor and bleeders: dc current of a side less the bleeder's, signal current
* of -30 dBm rf, and the drain capacitance of pair and bleeder
Ix_p xs_p 0 dc 0.57m sin(0.57m 0.2m 2g)
Ix_n xs_n 0 dc 0.57m sin(0.57m -0.2m 2g)
Cx_p xs_p 0 0.15p
Cx_n xs_n 0 0.15p

* current into the quad, and out of it into the loads
Vin_p xs_p x_p 0
Vin_n xs_n x_n 0
Vout_p o_p ol_p 0
Vout_n o_n ol_n 0

* lo: 0 dBm available differentially, from 50 ohm a leg
Vlo_p tp 0 dc 0 sin(0 0.4472 1.6g)
Vlo_n tn 0 dc 0 sin(0 -0.4472 1.6g)
Rlo_p tp lo_p 50
Rlo_n tn lo_n 50

Xdut x_p x_n lo_p lo_n vb_lo o_p o_n 0 murmix_quad
Xifout vdd ol_p ol_n if_p if_n vbn 0 murmix_ifout
Cif_p if_p 0 200f
Cif_n if_n 0 200f
Xbias vdd iref vbn vbp vbc vb_gm vb_lo 0 murmix_bias

.control
optran 1 1 1 0 0 0
set nfreqs=11
set fourgridsize=4096
save i(vin_p) i(vin_n) i(vout_p) i(vout_n)
tran 5p 40n 0 5p

* last period, then the one that ends 10 ns earlier
let if_quad = i(vout_p) - i(vout_n)
let rf_quad = i(vin_p) - i(vin_n)
fourier 200e6 if_quad rf_quad
let cut-tstart = 24n
let cut-tstop = 30n
cutout
let early_quad = i(vout_p) - i(vout_n)
fourier 200e6 early_quad
.endc
.end
