* murmix model parameters: transconductance of the input pair, and transimpedance of the if stage
.include ../benches/parts.sp

.param vdd=1.8 agm=1 ax=0 aif=0 cshort=1u
Vdd vdd 0 {vdd}
Iref vdd iref 50u

* rf from 50 ohm a leg, 1 V of differential emf when agm is 1
Vrf_p sp 0 dc 0 ac {agm/2}
Vrf_n sn 0 dc 0 ac {agm/2} 180
Rrf_p sp in_p 50
Rrf_n sn in_n 50
Xlg_p in_p rf_p coil l={lgate}
Xlg_n in_n rf_n coil l={lgate}
Xls_p ls_p lf_p coil l={lsrc}
Xls_n ls_n lf_n coil l={lsrc}
Xgm rf_p rf_n ls_p ls_n lf_p lf_n d_p d_n vb_gm vbn 0 murmix_gm

* drain current into an ac short at x, or into a differential test voltage on x when ax is 1
Vd_p d_p x_p 0
Vd_n d_n x_n 0
Cshort_p x_p xs_p {cshort}
Cshort_n x_n xs_n {cshort}
Vxs_p xs_p 0 dc 0 ac {ax/2}
Vxs_n xs_n 0 dc 0 ac {ax/2} 180

* quad at balance, with its lo pins behind their 50 ohm sources
Xbleed vdd x_p x_n vbp vbc murmix_bleed
Xquad x_p x_n lo_p lo_n vb_lo o_p o_n 0 murmix_quad
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

* if stage into 200 fF, driven by a differential current at the quad's drains when aif is 1
Iif_p 0 o_p dc 0 ac {aif}
Iif_n 0 o_n dc 0 ac {aif} 180
Xifout vdd o_p o_n if_p if_n vbn 0 murmix_ifout
Cif_p if_p 0 200f
Cif_n if_n 0 200f
Xbias vdd iref vbn vbp vbc vb_gm vb_lo 0 murmix_bias

.control
optran 1 1 1 0 0 0

* current that the pair drives into a side, over the available differential voltage
ac lin 85 0.8e9 2.9e9
let gm = (i(vd_p) - i(vd_n)) / 2 / ((v(sp) - v(sn)) / 2)
wrdata gm.txt real(gm) imag(gm)

* current that the pair draws from a side, over its voltage
alterparam agm = 0
alterparam ax = 1
reset
ac lin 85 0.8e9 2.9e9
let ypair = (i(vd_n) - i(vd_p)) / (v(x_p) - v(x_n))
wrdata ypair.txt real(ypair) imag(ypair)

* the quad's sources free again, as they are in the circuit
alterparam ax = 0
alterparam aif = 1
alterparam cshort = 1e-18
reset
ac lin 91 0.05e9 1.85e9
let zif = v(if_p) - v(if_n)
wrdata zif.txt real(zif) imag(zif)
.endc
.end
