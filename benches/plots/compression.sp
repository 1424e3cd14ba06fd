nipreuse compression bench: conversion gain against RF level
* ---------------------------------------------------------------------------
* compression.sp   gain against RF level, top code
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
.param prf=-40
.param amp1={sqrt(2 * 1e-3 * pwr(10, prf / 10) * 100)} f1=905e6 amp2=0 f2=910e6
.param v0=0 tramp=100n
.include benches/harness.sp

.options num_threads=1
.save v(rfp) v(rfn) v(ifp) v(ifn)

* Level sweep
* Each level is its own run; post.py reads compression_<dBm>.raw in turn.
.control
foreach level -40 -30 -26 -23 -20 -17 -14 -11
  alterparam prf = $level
  reset
  tran 20p 0.95u 0.5u
  set name = "compression_{$level}.raw"
  write $name
  destroy
end
.endc

.end
