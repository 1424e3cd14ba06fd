nipreuse gain bench: 905 MHz to 5 MHz at the top code
* ---------------------------------------------------------------------------
* gain.sp   conversion gain and quad switch margin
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
.param prf=-40
.param amp1={sqrt(2 * 1e-3 * pwr(10, prf / 10) * 100)} f1=905e6 amp2=0 f2=910e6
.param v0=0 tramp=100n
.include benches/harness.sp

* Switch margin probes
* A replica of each quad switch sits at that switch's node voltages, copied by
* controlled sources that load nothing, so its vdsat is read from the nets and
* holds on an extracted core, which has no device names to probe.
ecopyifp copy_ifp 0        ifp           0 1
ecopyifn copy_ifn 0        ifn           0 1
ecopylbp copy_lbp 0        xdut.lbp      0 1
ecopylbn copy_lbn 0        xdut.lbn      0 1
ecopyxp  copy_xp  0        xdut.xcore.xp 0 1
ecopyxn  copy_xn  0        xdut.xcore.xn 0 1
xrep1    copy_ifp copy_lbp copy_xp 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
xrep2    copy_ifn copy_lbn copy_xp 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
xrep3    copy_ifp copy_lbn copy_xn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
xrep4    copy_ifn copy_lbp copy_xn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58

.options num_threads=1
.save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.lbp) v(xdut.lbn) v(xdut.xcore.xp) v(xdut.xcore.xn)
+ @m.xrep1.msky130_fd_pr__nfet_01v8[vdsat] @m.xrep2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrep3.msky130_fd_pr__nfet_01v8[vdsat] @m.xrep4.msky130_fd_pr__nfet_01v8[vdsat]

* Time step
* A 40 ps step limit read 23.844 dB at tt against 23.808 dB at 20 ps, in
* 55% of the CPU time; the LO edges set most steps either way.
.control
tran 40p 0.95u 0.5u
write gain.raw
.endc

.end
