nipreuse_iq startup bench: 10 us supply ramp with the LO running
* ---------------------------------------------------------------------------
* iq_startup.sp   bias, both IF common modes and quadrature start-up
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/biasq.sp
.include spice/term.sp
.include spice/gm.sp
.include spice/core.sp
.include spice/quad.sp
.include spice/lobuf.sp
.include spice/lodiv.sp
.include spice/nipreuse_iq.sp

* Conditions
.param code=2
.param amp1=0 f1=905e6
.param v0=0 tramp=10u
.include benches/iq_circuit.sp

.options num_threads=1
.save v(vdd) v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.xbias.rtop)
+ v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn)

* Time step
* As the single channel's start-up bench, with the step held to 40 ps so
* that the 1.8 GHz clock edges and the 900 MHz phases are resolved.
.control
tran 40p 13u 7u
write iq_startup.raw
.endc

.end
