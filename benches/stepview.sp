* the sequencer held measuring while the notch code steps from {code} to {next} at {stepped}:
* detector and tone on, sample and swap low
.subckt murmix_search vdd vss clk rst_n search code0 code1 code2 cmp notch0 notch1 notch2 tone_en det_en
+ sample swap done code_q0 code_q1 code_q2
Vn0 notch0 vss pwl(0 {vdd*(code-2*floor(code/2))} {stepped} {vdd*(code-2*floor(code/2))}
+ {stepped+100p} {vdd*(next-2*floor(next/2))})
Vn1 notch1 vss pwl(0 {vdd*(floor(code/2)-2*floor(code/4))} {stepped} {vdd*(floor(code/2)-2*floor(code/4))}
+ {stepped+100p} {vdd*(floor(next/2)-2*floor(next/4))})
Vn2 notch2 vss pwl(0 {vdd*floor(code/4)} {stepped} {vdd*floor(code/4)} {stepped+100p} {vdd*floor(next/4)})
Vtone tone_en vss {vdd}
Vdet det_en vss {vdd}
Rsample sample vss 1k
Rswap swap vss 1k
Rdone done vss 1k
Rq0 code_q0 notch0 1k
Rq1 code_q1 notch1 1k
Rq2 code_q2 notch2 1k
.ends murmix_search
