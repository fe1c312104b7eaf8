* murmix transconductor alone: transconductance at 1.9 to 2.1 GHz into the bleeders and the quad at balance
.include ../spice/murmix_gm.sp
.include ../spice/murmix_bleed.sp
.include ../spice/murmix_quad.sp
.include ../spice/murmix_ifout.sp
.include ../spice/murmix_bias.sp
.include parts.sp

.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 50u

* rf from 50 ohm a leg, 1 V of differential emf
Vrf_p sp 0 dc 0 ac 0.5
Vrf_n sn 0 dc 0 ac 0.5 180
Rrf_p sp in_p 50
Rrf_n sn in_n 50
Xlg_p in_p rf_p coil l={lgate}
Xlg_n in_n rf_n coil l={lgate}
Xls_p ls_p lf_p coil l={lsrc}
Xls_n ls_n lf_n coil l={lsrc}

Xdut rf_p rf_n ls_p ls_n lf_p lf_n d_p d_n vb_gm vbn 0 murmix_gm

* drain current sensed on its way into the next stage
Vsense_p d_p x_p 0
Vsense_n d_n x_n 0

* next stage, with the lo pins at balance behind their 50 ohm sources
Xbleed vdd x_p x_n vbp vbc murmix_bleed
Xquad x_p x_n lo_p lo_n vb_lo o_p o_n 0 murmix_quad
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50
Xifout vdd o_p o_n if_p if_n vbn 0 murmix_ifout
Cif_p if_p 0 200f
Cif_n if_n 0 200f
Xbias vdd iref vbn vbp vbc vb_gm vb_lo 0 murmix_bias

.control
optran 1 1 1 0 0 0
ac lin 21 1.9e9 2.1e9

* differential drain current over available differential voltage
let gm = 1e3 * mag((i(vsense_p) - i(vsense_n)) / (v(sp) - v(sn)))
meas ac gm_ms min gm
.endc
.end
