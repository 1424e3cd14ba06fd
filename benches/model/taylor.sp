nipreuse model bench: Taylor series of the transconductor and the quad current
* ---------------------------------------------------------------------------
* taylor.sp   harmonics of one RF tone with the quad held
* ---------------------------------------------------------------------------

* Conditions
* Each run lasts ten RF periods and the last five are kept. The first tone
* (-20 dBm, 44.7 mV peak differential at the pins) runs with the quad's
* source nodes held still, for the transconductor alone, and the second
* (-30 dBm) with them free, for the current that enters the quad. The
* transconductor is so linear that its third harmonic at -30 dBm is below
* the simulator's noise.
.param state=1
.include benches/model/held.sp

.options num_threads=1 reltol=1e-5 noinit
.save v(rfp) v(rfn) i(vshortp) i(vshortn) i(vquadp) i(vquadn)

.control
alter @vrfp[sin] = [ 0 0.0447 905e6 ]
alter @vrfn[sin] = [ 0 -0.0447 905e6 ]
tran 5p 11.05n 5n
write taylor_short.raw

alter cshortp 1e-18
alter cshortn 1e-18
alter @vrfp[sin] = [ 0 0.01414 905e6 ]
alter @vrfn[sin] = [ 0 -0.01414 905e6 ]
tran 5p 11.05n 5n
write taylor_quad.raw
.endc

.end
