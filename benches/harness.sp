* ---------------------------------------------------------------------------
* harness.sp   RF port, logic pins and idle tester port
* ---------------------------------------------------------------------------
* The including deck sets code (0, 1 or 2), test_on, loop_on, the RF tones
* (amp1, f1, amp2, f2, open-circuit peak per side) and the supply ramp (v0,
* tramp).

.include benches/circuit.sp

* RF port, 50 ohm through an ideal 1:2 balun
vrf1p  rf1p  0     dc 0 sin(0 {amp1} {f1})
vrf2p  rf2p  rf1p  dc 0 sin(0 {amp2} {f2})
rrfp   rf2p  rfp   50
vrf1n  rf1n  0     dc 0 sin(0 {-amp1} {f1})
vrf2n  rf2n  rf1n  dc 0 sin(0 {-amp2} {f2})
rrfn   rf2n  rfn   50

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
rpad   pad   0     1k

* Tester port, idle
rtp    tp    0     50
rtn    tn    0     50
