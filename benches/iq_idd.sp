nipreuse_iq iq_idd bench: supply current of the pair with the LO running
* ---------------------------------------------------------------------------
* iq_idd.sp   supply current of the pair, top code, no RF
* ---------------------------------------------------------------------------
* The pair starts powered down with a 100 ns ramp, as the single channel's
* benches do, and the current is averaged over the window in which the
* single channel's idd bench reads it (0.55 to 0.67 us, 216 periods of the
* 1.80 GHz input).

.include spice/bias.sp
.include spice/biasq.sp
.include spice/term.sp
.include spice/gm.sp
.include spice/core.sp
.include spice/quad.sp
.include spice/lobuf.sp
.include spice/lodiv.sp
.include spice/nipreuse_iq.sp

.options klu

* Device under test
xdut   vdd   vddlo 0     rfp   rfn   lo2p  lo2n  ifip  ifin  ifqp  ifqn  g0    g1    g2
+      nipreuse_iq

* Supplies
vvdd   vdd   0     pwl(0 0 100n {vdd})
vvddlo vddlo 0     pwl(0 0 100n {vdd})

* LO at 1.80 GHz, 0.3 V peak open circuit through 50 ohm per side
vlop   lo1p  0     dc 0 sin(0 0.3 1.8e9)
rlop   lo1p  lo2p  50
vlon   lo1n  0     dc 0 sin(0 -0.3 1.8e9)
rlon   lo1n  lo2n  50

* RF port, idle
rrfp   rfp   0     50
rrfn   rfn   0     50

* IF loads and code pins, top code
cifip  ifip  0     1p
rifip  ifip  0     100k
cifin  ifin  0     1p
rifin  ifin  0     100k
cifqp  ifqp  0     1p
rifqp  ifqp  0     100k
cifqn  ifqn  0     1p
rifqn  ifqn  0     100k
eg2    g2d   0     vdd 0 1
rg2    g2d   g2    1k
rg0    g0    0     1k
rg1    g1    0     1k

.options num_threads=1
.save i(vvdd) i(vvddlo) v(ifip) v(ifin) v(ifqp) v(ifqn)

* Time step
* The figure is a mean, so a 50 ps step limit is enough, as in the single
* channel's idd bench; the truncation error control resolves the edges.
* Each channel's common-mode drift is read over the first and last ten LO
* periods of the window.
.control
tran 50p 0.67u 0.5u
meas tran ivdd   avg i(vvdd)   from=0.55u to=0.67u
meas tran ivddlo avg i(vvddlo) from=0.55u to=0.67u
let cmi = (v(ifip) + v(ifin)) / 2
let cmq = (v(ifqp) + v(ifqn)) / 2
meas tran cmi_start avg cmi from=0.55u to=0.5611u
meas tran cmi_end   avg cmi from=0.6589u to=0.67u
meas tran cmq_start avg cmq from=0.55u to=0.5611u
meas tran cmq_end   avg cmq from=0.6589u to=0.67u
let idd_ma      = -(ivdd + ivddlo) * 1e3
let idd_vdd_ma  = -ivdd * 1e3
let idd_lo_ma   = -ivddlo * 1e3
let cm_drift_i_mv = (cmi_end - cmi_start) * 1e3
let cm_drift_q_mv = (cmq_end - cmq_start) * 1e3
print idd_ma idd_vdd_ma idd_lo_ma cm_drift_i_mv cm_drift_q_mv
.endc

.end
