nipreuse model bench: quad share, load and noise in one switch state
* ---------------------------------------------------------------------------
* state.sp   small-signal and noise figures with the quad held
* ---------------------------------------------------------------------------

.param state=1
.include benches/model/held.sp

* A .save list makes .noise refuse to run, so every vector is kept.
.options num_threads=1 reltol=1e-5 noinit

.control
set appendwrite
op
write state_op.raw

* Short-circuit current at 905 MHz
ac lin 1 905e6 905e6
write state_short.raw

* Quad current and RF transfer at both sidebands, source nodes free
alter cshortp 1e-18
alter cshortn 1e-18
ac lin 1 895e6 895e6
write state_quad.raw
ac lin 1 905e6 905e6
write state_quad.raw

* Output noise at both sidebands and at the IF, in V^2/Hz
* The default solver runs here: KLU breaks .noise.
set sqrnoise
noise v(ifp,ifn) vrfp lin 1 895e6 895e6 1
write state_noise.raw
noise v(ifp,ifn) vrfp lin 1 905e6 905e6 1
write state_noise.raw
noise v(ifp,ifn) vrfp lin 1 5e6 5e6 1
write state_noise.raw

* Load at each code, 0.5 A into ifp and out of ifn
alter vrfp acmag = 0
alter vrfn acmag = 0
alter iloadp acmag = 0.5
alter iloadn acmag = -0.5
ac lin 1 5e6 5e6
write state_load.raw
alter eg1 gain = 1
ac lin 1 5e6 5e6
write state_load.raw
alter eg1 gain = 0
alter eg0 gain = 1
ac lin 1 5e6 5e6
write state_load.raw
.endc

.end
