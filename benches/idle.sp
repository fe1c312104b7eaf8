* the sequencer with search low: the code pins pass to the notch and every control net is low.
* icarus runs once in an ngspice process, so benches that run more than one analysis use this
* view, and the search bench runs the rtl in d_cosim.
.subckt murmix_search vdd vss clk rst_n search code0 code1 code2 cmp notch0 notch1 notch2 tone_en det_en
+ sample swap done code_q0 code_q1 code_q2
Apins [code0 code1 code2] [pin0 pin1 pin2] sense
Alow low tie
Aout [pin0 pin1 pin2 low low low low low pin0 pin1 pin2] [notch0 notch1 notch2 tone_en det_en sample swap done
+ code_q0 code_q1 code_q2] drive
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model tie d_pulldown
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends murmix_search
