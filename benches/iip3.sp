nipreuse iip3 bench: two tones at 910 and 915 MHz, top code
* ---------------------------------------------------------------------------
* iip3.sp   third-order intercept from two tone levels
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
* The first run measures the 905 MHz to 5 MHz gain that refers IM3 to the
* input. The two-tone runs sit 5 dB apart at -40 and -35 dBm per tone,
* where the IM3 slope is near 3; at -30 dBm the two-tone envelope reaches
* compression.
.param code=2 test_on=0 loop_on=0
.param prf=-40 two_tone=0
.param amp1={sqrt(2 * 1e-3 * pwr(10, prf / 10) * 100)} f1={two_tone ? 910e6 : 905e6}
.param amp2={two_tone * amp1} f2=915e6
.param v0=0 tramp=100n
.include benches/harness.sp

* Tolerance
* At -40 dBm a tone the IM3 at the IF is about 74 uV. At reltol 1e-4 the
* solver moved the figure by up to 1.04 dB between netlists that differ only
* behind open switches (-9.639 dBm at c4da7b7 against -10.679 dBm at
* 61ddb4c, IM3 slope 3.49); at 1e-5 the same two circuits read -10.610 and
* -10.620 dBm with a slope of 3.08, in 2.4 times the processor time
* (design failures, section 6.15).
.options num_threads=1 reltol=1e-5
.save v(rfp) v(rfn) v(ifp) v(ifn)

* Time step
* At reltol 1e-4 a 20 ps step limit read -10.679 dBm at tt against
* -10.701 dBm at 10 ps, both with an IM3 slope of 3.049, in 81% of the
* processor time.
.control
tran 20p 0.95u 0.5u
write iip3_gain.raw
alterparam two_tone=1
alterparam prf=-40
reset
tran 20p 0.95u 0.5u
write iip3_low.raw
alterparam prf=-35
reset
tran 20p 0.95u 0.5u
write iip3_high.raw
.endc

.end
