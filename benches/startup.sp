nipreuse startup bench: 10 us supply ramp with the LO running
* ---------------------------------------------------------------------------
* startup.sp   bias, IF common mode and LO start-up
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
.param v0=0 tramp=10u
.include benches/harness.sp

.options num_threads=1
.save v(vdd) v(ifp) v(ifn) v(xdut.lbp) v(xdut.lbn) v(xdut.xbias.rtop)

.control
tran 50p 13u 7u
write startup.raw
.endc

.end
