* ---------------------------------------------------------------------------
* lodiv.sp   static master-slave divide-by-two and quadrature LO drivers
* ---------------------------------------------------------------------------
* The master latch is transparent while ckp is high and the slave while ckn
* is high, each with its own clock inverter, so the I outputs move only at
* the rising edges of ckp and the Q outputs only at those of ckn, and the
* I/Q phase is the skew between those two edges, not either clock's duty.
* Each latch is a differential transmission-gate latch: the input gates
* copy d, db onto x, xb, two inverters give the outputs, and while the clock
* is low two feedback gates close the inverters into a ring that holds.
* The master takes the slave's inverted outputs, so the pair divides by two,
* and every state of the two latches lies on that one cycle. The I drivers
* take the master's outputs and the Q drivers the slave's inverted outputs,
* so LO_Q leads LO_I by 90 degrees (architecture, section 8.1).

.subckt nip_lodiv vddlo vss ckp ckn lip lin lqp lqn

* master latch, transparent while ckp is high
xncm      ckpb    ckp     vss     vss    sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; local complement of ckp, drives 7 um of gates
xpcm      ckpb    ckp     vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; three times the NMOS, as every inverter here
xntmp     mx      ckp     sb      vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; input gate, overpowers the feedback gate at the clock edge
xptmp     mx      ckpb    sb      vddlo  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; passes the rising input that the NMOS passes weakly
xntmn     mxb     ckp     s       vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xntmp
xptmn     mxb     ckpb    s       vddlo  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xptmp
xnfmp     mb      mx      vss     vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16   ; forward inverter, drives the slave's input and a driver
xpfmp     mb      mx      vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  ; ratio 3 for equal edges
xnfmn     m       mxb     vss     vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16   ; as xnfmp
xpfmn     m       mxb     vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  ; as xpfmp
xnhmp     mx      ckpb    m       vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; feedback gate, minimum: it only holds
xphmp     mx      ckp     m       vddlo  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xnhmp
xnhmn     mxb     ckpb    mb      vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xnhmp
xphmn     mxb     ckp     mb      vddlo  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xnhmp

* slave latch, transparent while ckn is high
xncs      cknb    ckn     vss     vss    sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xncm
xpcs      cknb    ckn     vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xpcm
xntsp     sx      ckn     m       vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xntmp
xptsp     sx      cknb    m       vddlo  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xptmp
xntsn     sxb     ckn     mb      vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xntmp
xptsn     sxb     cknb    mb      vddlo  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xptmp
xnfsp     sb      sx      vss     vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16   ; as xnfmp
xpfsp     sb      sx      vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  ; as xpfmp
xnfsn     s       sxb     vss     vss    sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16   ; as xnfmp
xpfsn     s       sxb     vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=6    l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  ; as xpfmp
xnhsp     sx      cknb    s       vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xnhmp
xphsp     sx      ckn     s       vddlo  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xnhmp
xnhsn     sxb     cknb    sb      vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xnhmp
xphsn     sxb     ckn     sb      vddlo  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xnhmp

* I drivers, from the master's outputs
xndip1    dip     m       vss     vss    sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; fan-out 4 into the output stage, light on the latch
xpdip1    dip     m       vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; ratio 3
xndip2    lip     dip     vss     vss    sky130_fd_pr__nfet_01v8  w=4    l=0.15 nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74   ; one quad's two gates and wire, about 60 fF outside
xpdip2    lip     dip     vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=4  ad=1.74   as=2.61   pd=13.16  ps=19.74  ; ratio 3 centres the duty
xndin1    din     mb      vss     vss    sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xndip1
xpdin1    din     mb      vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xpdip1
xndin2    lin     din     vss     vss    sky130_fd_pr__nfet_01v8  w=4    l=0.15 nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74   ; as xndip2
xpdin2    lin     din     vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=4  ad=1.74   as=2.61   pd=13.16  ps=19.74  ; as xpdip2

* Q drivers, from the slave's inverted outputs
xndqp1    dqp     sb      vss     vss    sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xndip1
xpdqp1    dqp     sb      vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xpdip1
xndqp2    lqp     dqp     vss     vss    sky130_fd_pr__nfet_01v8  w=4    l=0.15 nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74   ; as xndip2
xpdqp2    lqp     dqp     vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=4  ad=1.74   as=2.61   pd=13.16  ps=19.74  ; as xpdip2
xndqn1    dqn     s       vss     vss    sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xndip1
xpdqn1    dqn     s       vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=3    l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xpdip1
xndqn2    lqn     dqn     vss     vss    sky130_fd_pr__nfet_01v8  w=4    l=0.15 nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74   ; as xndip2
xpdqn2    lqn     dqn     vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=4  ad=1.74   as=2.61   pd=13.16  ps=19.74  ; as xpdip2

* wire load estimates
* Each phase runs to one channel's core; the clocks stay inside the divider.
cwirelip  lip     vss     20f
cwirelin  lin     vss     20f
cwirelqp  lqp     vss     20f
cwirelqn  lqn     vss     20f
cwireckp  ckp     vss     5f
cwireckn  ckn     vss     5f

.ends nip_lodiv
