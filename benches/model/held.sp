* ---------------------------------------------------------------------------
* held.sp   blocks of the model benches with the quad held
* ---------------------------------------------------------------------------
* The quad's gates are held in one switch state through the LO buffer's
* output resistance (229 ohm pulling high, 136 ohm pulling low), as in the
* cmfb bench. state=1 turns on the switches from xp to ifp and from xn to
* ifn. The including deck sets state.

.param rhigh=229 rlow=136

* Blocks
vvdd   vdd   0     {vdd}
xbias  vdd   0     ibn   ibcm  ibota ibdet ithr  test  pgate pcasc  ncasc   ctat  nip_bias
xterm  rfp   rfn   0     nip_term
xgm    vdd   0     rfp   rfn   gnp   gnn   gpp   gpn   ifp   ifn   ibn   ibcm  ibota nip_gm
xcore  vdd   0     gnp   gnn   gpp   gpn   lbp   lbn   quadp quadn nip_core
xquad  vdd   0     ifp   ifn   g0    g1    nip_quad
xdet   vdd   0     ifp   ifn   clk   test  ibdet ithr  det   nip_det

* Quad current
vquadp ifp   quadp dc 0
vquadn ifn   quadn dc 0

* Transconductor current
* A 1 F capacitor from each source node of the quad to ground leaves the
* operating point alone and holds the node still at RF, so the sense source
* in series reads the transconductors' short-circuit current. The control
* section shrinks it to 1 aF for the runs that need the node free.
vshortp xcore.xp shortp dc 0
cshortp shortp 0     1
vshortn xcore.xn shortn dc 0
cshortn shortn 0     1

* Switch state
elbp   lbpd  0     vdd 0 {state}
elbn   lbnd  0     vdd 0 {1 - state}
rlbp   lbpd  lbp   {state ? rhigh : rlow}
rlbn   lbnd  lbn   {state ? rlow : rhigh}

* RF port, 50 ohm a side, 1 V differential open circuit in .ac
* The port's resistors are noiseless: the model adds the source noise at 290 K.
vrfp   srcp  0     dc 0 ac 0.5  sin(0 0 905e6)
vrfn   srcn  0     dc 0 ac -0.5 sin(0 0 905e6)

* Second tone, off unless a two-tone run sets it
vtonep tonep srcp  dc 0 sin(0 0 915e6)
vtonen tonen srcn  dc 0 sin(0 0 915e6)
rrfp   tonep rfp   50 noisy=0
rrfn   tonen rfn   50 noisy=0

* IF load and test current, 1 A differential in the load runs
* The bench load is noiseless, as a receiver's next stage is not the mixer's.
cifp   ifp   0     1p
rifp   ifp   0     100k noisy=0
cifn   ifn   0     1p
rifn   ifn   0     100k noisy=0
iloadp 0     ifp   dc 0 ac 0
iloadn 0     ifn   dc 0 ac 0

* Logic pins, top code, driven from the supply through 1 kohm
eg0    g0d   0     vdd 0 0
eg1    g1d   0     vdd 0 0
rg0    g0d   g0    1k
rg1    g1d   g1    1k
rtest  test  0     1k
rclk   clk   0     1k
cdet   det   0     10f

