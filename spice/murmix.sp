.include murmix_gm.sp
.include murmix_quad.sp
.include murmix_notch.sp
.include murmix_bleed.sp
.include murmix_ifout.sp
.include murmix_bias.sp

.subckt murmix vdd vss iref rf_p rf_n ls_p ls_n lf_p lf_n lo_p lo_n ln_p ln_n code0 code1 code2 if_p if_n
Xgm rf_p rf_n ls_p ls_n lf_p lf_n x_p x_n vb_gm vbn vss murmix_gm
Xquad x_p x_n lo_p lo_n vb_lo o_p o_n vss murmix_quad
Xnotch x_p x_n ln_p ln_n code0 code1 code2 vdd vss murmix_notch
Xbleed vdd x_p x_n vbp vbc murmix_bleed
Xifout vdd o_p o_n if_p if_n vbn vss murmix_ifout
Xbias vdd iref vbn vbp vbc vb_gm vb_lo vss murmix_bias

* wires between the blocks, from the floorplan at 0.1 fF/um
Cw_x_p x_p vss 20f
Cw_x_n x_n vss 20f
Cw_o_p o_p vss 6f
Cw_o_n o_n vss 6f
Cw_ln_p ln_p vss 6f
Cw_ln_n ln_n vss 6f
Cw_ls_p ls_p vss 11f
Cw_ls_n ls_n vss 11f
Cw_lf_p lf_p vss 2f
Cw_lf_n lf_n vss 2f
Cw_rf_p rf_p vss 2f
Cw_rf_n rf_n vss 2f
Cw_lo_p lo_p vss 9f
Cw_lo_n lo_n vss 9f
Cw_if_p if_p vss 4f
Cw_if_n if_n vss 4f
Cw_vb_gm vb_gm vss 16f
Cw_vb_lo vb_lo vss 6f
Cw_vbn vbn vss 38f
Cw_vbp vbp vdd 3f
Cw_vbc vbc vdd 3f
.ends murmix
