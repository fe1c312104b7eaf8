* the sequencer held in its measuring state at the pins' code, for records of the detector:
* the detector is on, and the tone is enabled while search is high
.subckt murmix_search vdd vss clk rst_n search code0 code1 code2 cmp notch0 notch1 notch2 tone_en det_en
+ sample swap done code_q0 code_q1 code_q2
Ain [code0 code1 code2 search] [pin0 pin1 pin2 tone] sense
Ahigh high tie_high
Alow low tie_low
Aout [pin0 pin1 pin2 tone high low low low pin0 pin1 pin2] [notch0 notch1 notch2 tone_en det_en sample swap
+ done code_q0 code_q1 code_q2] drive
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model tie_high d_pullup
.model tie_low d_pulldown
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends murmix_search
