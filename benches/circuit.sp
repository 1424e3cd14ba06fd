* ---------------------------------------------------------------------------
* circuit.sp   device, supplies, LO and loads of every full-circuit bench
* ---------------------------------------------------------------------------
* The including deck sets the supply ramp (v0, tramp). Benches start from a
* powered-down circuit with a 100 ns ramp rather than from an operating
* point: at the operating point the AC-coupled LO buffer sits at its trip
* point, all four switches conduct, and the CMFB then needs over 1 us to
* slew out of that state at ss_cold. After the ramp the IF common mode is
* within 1% of its final value by 0.50 us (0.39 us after the ramp's end at
* the slow corners, cmstep bench), so measurement windows start at 0.55 us
* and each bench prints how far the common mode moves across its window.

* Solver
* KLU ran the offset bench about 10% faster than the default solver, with
* its figure unchanged to three digits; .noise must not use it.
.options klu

* Device under test
xdut   vdd   vddlo 0     rfp   rfn   lop   lon   ifp   ifn   g0    g1    g2
+      test  loop  pad   tp    tn    clk   det   nipreuse

* Supplies
vvdd   vdd   0     pwl(0 {v0} {tramp} {vdd})
vvddlo vddlo 0     pwl(0 {v0} {tramp} {vdd})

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

* Detector output load
cdet   det   0     10f
