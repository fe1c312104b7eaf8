* murmix headroom at the operating point: drain-source voltage less the saturation voltage of the
* bleeders, their cascodes, the pair and the sinks, lo at balance
* a second operating point holds the quad at the lo peak. the lo pins are ac coupled, so 45 uA
* through the switches' 10k bias resistors stands in for the lo peak of about 0.45 V.
* the @m probes name schematic devices, so the bench runs with --schematic
.include fixture.sp
.include trim.sp

* lo peak at the gates, idle at balance
Ihold_p 0 xdut.xquad.gl_p dc 0
Ihold_n xdut.xquad.gl_n 0 dc 0

.control
reset
op
let bleed_margin_v = abs(@m.xdut.xbleed.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbleed.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin_v = abs(@m.xdut.xbleed.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbleed.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let pair_margin_v = @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_v = @m.xdut.xgm.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let switch_margin_v = @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let source_v = v(xdut.x_p)
let cascode_source_v = v(xdut.xbleed.c_p)
let vbc_v = v(xdut.vbc)
let cascode_vsg_v = cascode_source_v - vbc_v
let if_drop_v = v(vdd) - v(xdut.o_p)
print vbc_v cascode_vsg_v bleed_margin_v cascode_margin_v pair_margin_v sink_margin_v switch_margin_v source_v cascode_source_v if_drop_v

* lo peak: xm1 (o_p, gl_p, x_p) is the switch that is on
alter ihold_p dc = 45u
alter ihold_n dc = 45u
op
let switch_peak_vds_v = @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[vds]
let switch_peak_margin_v = switch_peak_vds_v - @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat]
print switch_peak_vds_v switch_peak_margin_v
.endc
.end
