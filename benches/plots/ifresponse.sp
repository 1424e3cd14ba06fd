nipreuse IF response bench: conversion gain against IF frequency
* ---------------------------------------------------------------------------
* ifresponse.sp   gain against IF frequency, top code
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/term.sp
.include spice/gm.sp
.include spice/core.sp
.include spice/quad.sp
.include spice/lobuf.sp
.include spice/atten.sp
.include spice/det.sp
.include spice/nipreuse.sp

* Conditions
.param code=2 test_on=0 loop_on=0
.param fif=5e6
.param amp1={sqrt(2 * 1e-3 * pwr(10, -40 / 10) * 100)} f1={900e6 + fif} amp2=0 f2=910e6
.param v0=0 tramp=100n
.include benches/harness.sp

.options num_threads=1
.save v(rfp) v(rfn) v(ifp) v(ifn)

* IF sweep
* The 400 ns window holds a whole number of periods of every RF and IF tone
* below, so each run is coherent.
.control
foreach frequency 2.5e6 5e6 10e6 20e6 40e6 80e6
  alterparam fif = $frequency
  reset
  tran 20p 0.95u 0.5u
  set name = "ifresponse_{$frequency}.raw"
  write $name
  destroy
end
.endc

.end
