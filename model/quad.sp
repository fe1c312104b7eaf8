* murmix model parameters: the conversion of the quad and the pair with the lo running, from test currents and an rf tone
.include ../benches/fixture.sp
.include ../benches/trim.sp
.options method=gear
.param itest=50u ftest=1.2e9 fside=2.4e9

.control
set nfreqs=16
set fourgridsize=4096

* each run keeps every line apart: run 1200 puts if lines at 200 (rf), 400 and 800 MHz,
* run 2000 at 400, 600 (rf) and 1000 MHz
foreach run 1200 2000
  if $run = 1200
    alterparam ftest = 1.2e9
    alterparam fside = 2.4e9
    alterparam frf = 1.4e9
  else
    alterparam ftest = 2.0e9
    alterparam fside = 2.6e9
    alterparam frf = 2.2e9
  end
  reset
  save xdut.x_p xdut.x_n v.xdut.vdx_p#branch v.xdut.vdx_n#branch v.xdut.vqx_p#branch v.xdut.vqx_n#branch
  + v.xdut.vqo_p#branch v.xdut.vqo_n#branch if_p if_n sp sn
  tran 5p 80n 0 5p

  * per side: the pair drives id into the source node, the quad draws iq from it and drives io into the if stage
  let x_{$run} = (v(xdut.x_p) - v(xdut.x_n)) / 2
  let id_{$run} = (v.xdut.vdx_p#branch - v.xdut.vdx_n#branch) / 2
  let iq_{$run} = (v.xdut.vqx_p#branch - v.xdut.vqx_n#branch) / 2
  let io_{$run} = (v.xdut.vqo_n#branch - v.xdut.vqo_p#branch) / 2
  let if_{$run} = v(if_p) - v(if_n)
  let source_{$run} = (v(sp) - v(sn)) / 2
  fourier 200e6 x_{$run} id_{$run} iq_{$run} io_{$run} if_{$run} source_{$run}
  let cut-tstart = 64n
  let cut-tstop = 70n
  cutout
  let early_{$run} = (v(xdut.x_p) - v(xdut.x_n)) / 2
  let earlyif_{$run} = v(if_p) - v(if_n)
  fourier 200e6 early_{$run} earlyif_{$run}
end
.endc
.end
