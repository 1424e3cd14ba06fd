nipreuse model bench: Taylor series of the transconductor and the quad current
* ---------------------------------------------------------------------------
* taylor.sp   one tone for the transconductor, two for the quad
* ---------------------------------------------------------------------------

* Conditions
* The transconductor's tone (-20 dBm, 44.7 mV peak differential at the
* pins) runs with the quad's source nodes held still, and five RF periods
* are kept from 140 ns. The tone starts at the operating point, and while
* the gate networks (2 pF x 10 kohm, 3 pF x 3 kohm) settle their transient
* reads as a third-order term that flips the sign of a3 at -30 dBm, so the
* window opens after seven time constants of the slower network.
*
* The quad current is read with the source nodes free, from two tones of
* equal power at 910 and 915 MHz, at -40 and then -35 dBm per tone, the
* iip3 bench's levels. Each run keeps its last 200 ns, after 25 ns of
* settling, a whole number of periods at 905, 910 and 915 MHz (181, 182 and
* 183). A 20 ps step reads IIP3 within 0.01 dB of a 10 ps step in half the
* time.
.param state=1
.include benches/model/held.sp

.options num_threads=1 reltol=1e-5 noinit
.save v(rfp) v(rfn) i(vshortp) i(vshortn) i(vquadp) i(vquadn)

.control
* Transconductor, one tone
alter @vrfp[sin] = [ 0 0.0447 905e6 ]
alter @vrfn[sin] = [ 0 -0.0447 905e6 ]
tran 5p 145.525n 139n
write taylor_short.raw

* Quad current, two tones at each level
set appendwrite
alter cshortp 1e-18
alter cshortn 1e-18
alter @vrfp[sin] = [ 0 0.004472 910e6 ]
alter @vrfn[sin] = [ 0 -0.004472 910e6 ]
alter @vtonep[sin] = [ 0 0.004472 915e6 ]
alter @vtonen[sin] = [ 0 -0.004472 915e6 ]
tran 20p 225n 20n
write taylor_twotone.raw
alter @vrfp[sin] = [ 0 0.007952 910e6 ]
alter @vrfn[sin] = [ 0 -0.007952 910e6 ]
alter @vtonep[sin] = [ 0 0.007952 915e6 ]
alter @vtonen[sin] = [ 0 -0.007952 915e6 ]
tran 20p 225n 20n
write taylor_twotone.raw
.endc

.end
