.include murmix_gm.sp
.include murmix_quad.sp
.include murmix_notch.sp
.include murmix_bleed.sp
.include murmix_ifout.sp
.include murmix_bias.sp
.include murmix_inject.sp
.include murmix_detect.sp
.include murmix_decide.sp

* murmix_search is the sequencer's view that the bench includes: its rtl in d_cosim, or the idle view
.subckt murmix vdd vss iref rf_p rf_n ls_p ls_n lf_p lf_n lo_p lo_n ln_p ln_n code0 code1 code2 if_p if_n
+ tone clk rst_n search done code_q0 code_q1 code_q2
Xgm rf_p rf_n ls_p ls_n lf_p lf_n x_p x_n vb_gm vbn vss murmix_gm
Xquad x_p x_n lo_p lo_n vb_lo o_p o_n vss murmix_quad
Xnotch x_p x_n ln_p ln_n notch0 notch1 notch2 vdd vss murmix_notch
Xbleed vdd x_p x_n vbp vbc murmix_bleed
Xifout vdd o_p o_n if_p if_n vbn vss murmix_ifout
Xbias vdd iref vbn vbp vbc vb_gm vb_lo vss murmix_bias

* start-up search
Xinject vdd vss tone tone_en rf_p rf_n murmix_inject
Xdetect vdd vss det_en if_p if_n det murmix_detect
Xdecide vdd vss det_en det sample swap clk cmp murmix_decide
Xsearch vdd vss clk rst_n search code0 code1 code2 cmp notch0 notch1 notch2 tone_en det_en sample swap
+ done code_q0 code_q1 code_q2 murmix_search

* weak pull-downs on the code pins, ahead of the logic: an open pin reads 0 and leaves no cell input at mid-rail
XMd0 code0 vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1 code1 vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2 code2 vdd vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* search nets: the tone and clock come in from the pad ring, the logic sits beside the notch
Cw_tone tone vss 30f
Cw_clk clk vss 40f
Cw_det det vss 10f
Cw_cmp cmp vss 8f
Cw_notch0 notch0 vss 8f
Cw_notch1 notch1 vss 8f
Cw_notch2 notch2 vss 8f
Cw_tone_en tone_en vss 10f
Cw_det_en det_en vss 15f
Cw_sample sample vss 8f
Cw_swap swap vss 8f
.ends murmix
