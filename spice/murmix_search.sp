* the sequencer's rtl under icarus, compiled by make to build/rtl/murmix_search. the bridges
* give the 100 ps edges of the cells' outputs; vectors map onto the module's ports in order,
* most significant bit first. icarus runs once in an ngspice process.
* ngspice lowercases the path in sim_args, so the search bench copies the compiled file into
* the folder the deck runs in, and the model names it there.
.subckt murmix_search vdd vss clk rst_n search code0 code1 code2 cmp notch0 notch1 notch2 tone_en det_en
+ sample swap done code_q0 code_q1 code_q2
Ain [clk rst_n search code2 code1 code0 cmp] [clk_d rst_d search_d pin2 pin1 pin0 cmp_d] sense
Alogic [clk_d rst_d search_d pin2 pin1 pin0 cmp_d] [set2 set1 set0 tone_d det_d sample_d swap_d done_d] sequencer
Aout [set2 set1 set0 tone_d det_d sample_d swap_d done_d set2 set1 set0] [notch2 notch1 notch0 tone_en det_en
+ sample swap done code_q2 code_q1 code_q0] drive
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sequencer d_cosim(simulation="ivlng" sim_args=["murmix_search"])
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends murmix_search
