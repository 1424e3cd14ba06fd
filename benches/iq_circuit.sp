* ---------------------------------------------------------------------------
* iq_circuit.sp   pair, supplies, LO, RF and loads of the pair benches
* ---------------------------------------------------------------------------
* The including deck sets code (0, 1 or 2), the RF tone (amp1, f1, open-circuit
* peak per side) and the supply ramp (v0, tramp).

.param lo_amp=0.3 f_lo2=1.8e9

* Solver
.options klu

* Device under test
xdut   vdd   vddlo 0     rfp   rfn   lo2p  lo2n  ifip  ifin  ifqp  ifqn
+      g0    g1    g2    nipreuse_iq

* Supplies
vvdd   vdd   0     pwl(0 {v0} {tramp} {vdd})
vvddlo vddlo 0     pwl(0 {v0} {tramp} {vdd})

* LO at twice 900 MHz, open circuit through 50 ohm per side
vlop   lo1p  0     dc 0 sin(0 {lo_amp} {f_lo2})
rlop   lo1p  lo2p  50
vlon   lo1n  0     dc 0 sin(0 {-lo_amp} {f_lo2})
rlon   lo1n  lo2n  50

* RF port, 50 ohm through an ideal 1:2 balun
vrfp   rf1p  0     dc 0 sin(0 {amp1} {f1})
rrfp   rf1p  rfp   50
vrfn   rf1n  0     dc 0 sin(0 {-amp1} {f1})
rrfn   rf1n  rfn   50

* Gain code pins, driven from the supply through 1 kohm
eg0    g0d   0     vdd 0 {code == 0 ? 1 : 0}
eg1    g1d   0     vdd 0 {code == 1 ? 1 : 0}
eg2    g2d   0     vdd 0 {code == 2 ? 1 : 0}
rg0    g0d   g0    1k
rg1    g1d   g1    1k
rg2    g2d   g2    1k

* IF loads, as the single channel's
cifip  ifip  0     1p
rifip  ifip  0     100k
cifin  ifin  0     1p
rifin  ifin  0     100k
cifqp  ifqp  0     1p
rifqp  ifqp  0     100k
cifqn  ifqn  0     1p
rifqn  ifqn  0     100k
