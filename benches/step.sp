nipreuse step bench: conversion gain at each gain code
* ---------------------------------------------------------------------------
* step.sp   gain steps between adjacent codes
* ---------------------------------------------------------------------------

.include spice/bias.sp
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

.control
tran 20p 0.95u 0.5u
write step2.raw
alterparam code=1
reset
tran 20p 0.95u 0.5u
write step1.raw
alterparam code=0
reset
tran 20p 0.95u 0.5u
write step0.raw
.endc

.end
