nipreuse step bench: conversion gain at each gain code
* ---------------------------------------------------------------------------
* step.sp   gain steps between adjacent codes, one run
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
.save v(rfp) v(rfn) v(ifp) v(ifn) v(g0) v(g1) v(g2)

* Code sequence
* One run starts at the top code and steps down a code after each 400 ns
* window, so the 0.55 us of power-up is simulated once. Each change leaves
* 100 ns for the IF to settle before the next window. At a 40 ps step
* limit the gains read 0.01 to 0.03 dB above a 20 ps run at tt, and the
* steps moved by 0.02 dB, in 53% of the CPU time. The model bench runs this
* deck too, and checks the code pins in each window.
.control
stop when time = 0.95u
stop when time = 1.45u
tran 40p 1.95u 0.5u
alter eg2 gain = 0
alter eg1 gain = 1
resume
alter eg1 gain = 0
alter eg0 gain = 1
resume
write step.raw
.endc

.end
