nipreuse offset bench: differential IF offset with the LO running
* ---------------------------------------------------------------------------
* offset.sp   untrimmed IF offset, top code, no RF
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
.param amp1=0 f1=905e6 amp2=0 f2=910e6
.param v0=0 tramp=100n
.include benches/harness.sp

.options num_threads=1
.save v(ifp) v(ifn)

* Time step
* The figure is a mean, so a 50 ps step limit is enough and the truncation
* error control still resolves the LO edges.
.control
tran 50p 0.65u 0.5u
write offset.raw
.endc

.end
