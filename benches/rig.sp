.include ../spice/murmix.sp
.include parts.sp

.param vdd=1.8
.param frf=2e9 arf=14.142m flo=1.6e9 alo=0.4472 code=3 kick=0

* supply, reference and code drivers
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vc0 code0 0 {vdd*(code-2*floor(code/2))}
Vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 code2 0 {vdd*floor(code/4)}

* rf: -30 dBm available differentially, from 50 ohm a leg (-33 dBm a leg)
Vrf_p sp cm dc 0 ac 0.5 sin(0 {arf} {frf})
Vrf_n sn cm dc 0 ac 0.5 180 sin(0 {-arf} {frf})

* common-mode kick under both legs, idle unless a bench sets kick
Vkick cm 0 dc 0 pulse(0 {kick} 5n 20p 20p 100p 1)

* source resistance and gate coils
Rrf_p sp in_p 50
Rrf_n sn in_n 50
Xlg_p in_p rf_p coil l={lgate}
Xlg_n in_n rf_n coil l={lgate}

* lo: 0 dBm available differentially, from 50 ohm a leg
Vlo_p tp 0 dc 0 sin(0 {alo} {flo})
Vlo_n tn 0 dc 0 sin(0 {-alo} {flo})
Rlo_p tp lo_p 50
Rlo_n tn lo_n 50

* degeneration and notch coils
Xls_p ls_p lf_p coil l={lsrc}
Xls_n ls_n lf_n coil l={lsrc}
Xln ln_p ln_n coil l={lnotch}

Xdut vdd 0 iref rf_p rf_n ls_p ls_n lf_p lf_n lo_p lo_n ln_p ln_n code0 code1 code2 if_p if_n
+ tone clk rst_n search done code_q0 code_q1 code_q2 murmix
Cif_p if_p 0 200f
Cif_n if_n 0 200f
