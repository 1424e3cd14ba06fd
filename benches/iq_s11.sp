nipreuse_iq iq_s11 bench: input reflection at 905 MHz
* ---------------------------------------------------------------------------
* iq_s11.sp   input match of the pair into 100 ohm differential
* ---------------------------------------------------------------------------
* S11 comes from .ac at the operating point, so it is an estimate: the LO
* does not switch in .ac. At the operating point the AC-coupled LO buffer
* sits at its trip point and every quad switch would conduct, pulling the
* source nodes near vss and the transconductors into triode. The quad gates
* are therefore held in one switch state (I on lip, Q on lqp) through
* 10 ohm, overriding the divider's drivers. That is the state of every LO
* half-period away from the crossings: each transconductor works into one
* on switch, which sets the Miller gain of its gate-drain capacitance.

.include spice/bias.sp
.include spice/biasq.sp
.include spice/term.sp
.include spice/gm.sp
.include spice/core.sp
.include spice/quad.sp
.include spice/lobuf.sp
.include spice/lodiv.sp
.include spice/nipreuse_iq.sp

* Device under test
xdut   vdd   vddlo 0     rfp   rfn   lo2p  lo2n  ifip  ifin  ifqp  ifqn  g0    g1    g2
+      nipreuse_iq

* Supplies
vvdd   vdd   0     {vdd}
vvddlo vddlo 0     {vdd}

* RF port, 100 ohm differential, 1 V open circuit in .ac
vrfp   srcp  0     dc 0 ac 0.5
vrfn   srcn  0     dc 0 ac -0.5
rrfp   srcp  rfp   50
rrfn   srcn  rfn   50

* LO inputs, idle through 50 ohm
rlop   lo2p  0     50
rlon   lo2n  0     50

* Quad gates held, one switch of each pair on
vhold  hold  0     {vdd}
rhip   hold  xdut.lip 10
rhin   0     xdut.lin 10
rhqp   hold  xdut.lqp 10
rhqn   0     xdut.lqn 10

* IF loads and code pins, top code
cifip  ifip  0     1p
rifip  ifip  0     100k
cifin  ifin  0     1p
rifin  ifin  0     100k
cifqp  ifqp  0     1p
rifqp  ifqp  0     100k
cifqn  ifqn  0     1p
rifqn  ifqn  0     100k
rg0    g0    0     1k
rg1    g1    0     1k
rg2    g2    vdd   1k

.options num_threads=1
.save v(rfp) v(rfn)

* With a 1 V open-circuit source, S11 = 2 V(rfp, rfn) - 1
.control
ac lin 1 905e6 905e6
let gamma = 2 * (v(rfp) - v(rfn)) - 1
let s11_db = db(gamma)
let zin_re = real(100 * (1 + gamma) / (1 - gamma))
let zin_im = imag(100 * (1 + gamma) / (1 - gamma))
print s11_db zin_re zin_im
.endc

.end
