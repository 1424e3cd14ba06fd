nipreuse LO leakage bench: 900 MHz at the RF pins with the RF source off
* ---------------------------------------------------------------------------
* loleak.sp   LO level at the RF port, top code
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
.save v(rfp) v(rfn)

* LO component of v(rfp)-v(rfn)
* The window is the last 400 ns (360 LO periods) on a uniform 40 ps grid,
* its closing sample left out. The power is that delivered into the port's
* 100 ohm, so a peak V gives V^2 / 200 ohm.
.control
tran 40p 0.95u 0.55u
linearize v(rfp) v(rfn)
let last = length(time) - 2
let t = time[0,last]
let difference = v(rfp)[0,last] - v(rfn)[0,last]
let re = 2 * mean(difference * cos(2 * pi * 900e6 * t))
let im = 2 * mean(difference * sin(2 * pi * 900e6 * t))
let level = 10 * log10((re * re + im * im) / 200 / 1e-3)
echo "lo_at_rf_dbm = $&level"
.endc

.end
