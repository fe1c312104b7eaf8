* murmix headroom at the operating point: drain-source voltage less the saturation voltage of the
* bleeders, their cascodes, the pair and the sinks, lo at balance
* the @m probes name schematic devices, so the bench runs with --schematic
.include fixture.sp
.include trim.sp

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
print vbc_v cascode_vsg_v bleed_margin_v cascode_margin_v pair_margin_v sink_margin_v switch_margin_v source_v cascode_source_v
.endc
.end
