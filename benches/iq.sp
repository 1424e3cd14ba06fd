nipreuse_iq iq bench: 905 MHz to 5 MHz on both channels at the top code
* ---------------------------------------------------------------------------
* iq.sp   channel gains, I/Q phase and image rejection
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
.param prf=-40
.param amp1={sqrt(2 * 1e-3 * pwr(10, prf / 10) * 100)} f1=905e6
.param v0=0 tramp=100n
.include benches/iq_circuit.sp

.options num_threads=1
.save v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)

* Time step
* As the gain bench, 40 ps: the 1.8 GHz LO edges set most steps either way.
.control
tran 40p 0.95u 0.5u
write iq.raw
.endc

.end
