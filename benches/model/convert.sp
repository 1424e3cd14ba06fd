nipreuse model bench: transistor conversion gain at each code in one run
* ---------------------------------------------------------------------------
* convert.sp   transistor gain at codes 2, 1 and 0 in one transient
* ---------------------------------------------------------------------------

* Conditions
* The run starts at the top code and steps down a code after each 400 ns
* window, so each code is measured as the step bench measures it but the
* 0.55 us of power-up is simulated once. After each change 100 ns are left
* for the IF to settle before the next window.
.param code=2 test_on=0 loop_on=0
.param prf=-40
.param amp1={sqrt(2 * 1e-3 * pwr(10, prf / 10) * 100)} f1=905e6 amp2=0 f2=910e6
.param v0=0 tramp=100n
.include benches/harness.sp

.options num_threads=1
.save v(rfp) v(rfn) v(ifp) v(ifn) v(g0) v(g1) v(g2)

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
write convert.raw
.endc

.end
