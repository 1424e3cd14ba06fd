nipreuse cmstep bench: IF common-mode settling after power-up and after a step
* ---------------------------------------------------------------------------
* cmstep.sp   CMFB settling in time with the LO running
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
.param tstep=700n istep=30u
.include benches/harness.sp

* Common-mode step
* Equal currents into both IF pins move the common mode alone, and current
* sources leave the pin load unchanged before and after the step. The
* 30 uA step, a sixth of the quad's current, lifts the IF by about 4%,
* which keeps the amplifier short of its slew boost, so the overshoot
* reads the loop's phase margin. The control node marks the step for the
* post step.
vstep  stepctl 0   pwl(0 0 {tstep} 0 {tstep + 1n} 1)
gstepp 0     ifp   stepctl 0 {istep}
gstepn 0     ifn   stepctl 0 {istep}

.options num_threads=1
.save v(vdd) v(ifp) v(ifn) v(stepctl) v(xdut.xbias.rtop)

.control
tran 20p 1u
write cmstep.raw
.endc

.end
