* ---------------------------------------------------------------------------
* harness.sp   top-level sources and loads shared by the benches
* ---------------------------------------------------------------------------
* The including deck sets code (0, 1 or 2), test_on, loop_on, the RF tones
* (amp1, f1, amp2, f2, open-circuit peak per side) and the supply ramp (v0,
* tramp). Benches start from a powered-down circuit with a 100 ns ramp
* rather than from an operating point: at the operating point the
* AC-coupled LO buffer sits at its trip point, all four switches conduct,
* and the CMFB then needs over 1 us to slew out of that state at ss_cold.
* After the ramp the IF common mode is within 1% of its final value by
* 0.50 us (0.39 us after the ramp's end at the slow corners, cmstep bench),
* so measurement windows start at 0.55 us and each bench prints how far
* the common mode moves across its window.

* Solver
* KLU ran the offset bench about 10% faster than the default solver, with
* its figure unchanged to three digits; .noise must not use it.
.options klu

* Device under test
xdut   vdd   vddlo 0     rfp   rfn   lop   lon   ifp   ifn   g0    g1    g2
+      test  loop  tp    tn    clk   det   nipreuse

* Supplies
vvdd   vdd   0     pwl(0 {v0} {tramp} {vdd})
vvddlo vddlo 0     pwl(0 {v0} {tramp} {vdd})

* RF port, 50 ohm through an ideal 1:2 balun
vrf1p  rf1p  0     dc 0 sin(0 {amp1} {f1})
vrf2p  rf2p  rf1p  dc 0 sin(0 {amp2} {f2})
rrfp   rf2p  rfp   50
vrf1n  rf1n  0     dc 0 sin(0 {-amp1} {f1})
vrf2n  rf2n  rf1n  dc 0 sin(0 {-amp2} {f2})
rrfn   rf2n  rfn   50

* LO, 0.3 V peak open circuit through 50 ohm per side
vlop   lo1p  0     dc 0 sin(0 0.3 900e6)
rlop   lo1p  lop   50
vlon   lo1n  0     dc 0 sin(0 -0.3 900e6)
rlon   lo1n  lon   50

* IF load
cifp   ifp   0     1p
rifp   ifp   0     100k
cifn   ifn   0     1p
rifn   ifn   0     100k

* Logic pins, driven from the supply through 1 kohm
eg0    g0d   0     vdd 0 {code == 0 ? 1 : 0}
eg1    g1d   0     vdd 0 {code == 1 ? 1 : 0}
eg2    g2d   0     vdd 0 {code == 2 ? 1 : 0}
etest  testd 0     vdd 0 {test_on}
eloop  loopd 0     vdd 0 {loop_on}
rg0    g0d   g0    1k
rg1    g1d   g1    1k
rg2    g2d   g2    1k
rtest  testd test  1k
rloop  loopd loop  1k
rclk   clk   0     1k
cdet   det   0     10f

* Tester port, idle
rtp    tp    0     50
rtn    tn    0     50
