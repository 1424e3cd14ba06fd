nipreuse cmfb bench: common-mode loop gain in each switch state
* ---------------------------------------------------------------------------
* cmfb.sp   CMFB loop gain by Tian's method
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/term.sp
.include spice/gm.sp
.include spice/core.sp
.include spice/quad.sp

* Conditions
* The loop is broken in both PMOS gate lines with equal probes, so the
* symmetric circuit sees a common-mode break. The quad's gates are held in
* one switch state through the LO buffer's output resistance (its last
* stage: 229 ohm pulling high, 136 ohm pulling low).
.param state=1 vac=1 iac=0
.param rhigh=229 rlow=136

* Blocks
vvdd   vdd   0     {vdd}
xbias  vdd   0     ibn   ibcm  ibota ibdet ithr  test  pgate pcasc  ncasc   ctat  nip_bias
xterm  rfp   rfn   0     nip_term
xgm    vdd   0     rfp   rfn   gnp   gnn   x     xn    ifp   ifn   ibn   ibcm  ibota nip_gm
xcore  vdd   0     gnp   gnn   gpp   gpn   lbp   lbn   ifp   ifn   nip_core
xquad  vdd   0     ifp   ifn   g0    g1    nip_quad

* Loop break
vprobe x     gpp   dc 0 ac {vac}
iprobe 0     x     dc 0 ac {iac}
vproben xn   gpn   dc 0 ac {vac}
iproben 0    xn    dc 0 ac {iac}

* Switch state
elbp   lbpd  0     vdd 0 {state}
elbn   lbnd  0     vdd 0 {1 - state}
rlbp   lbpd  lbp   {state ? rhigh : rlow}
rlbn   lbnd  lbn   {state ? rlow : rhigh}

* Ports and loads
rrfp   rfp   0     50
rrfn   rfn   0     50
cifp   ifp   0     1p
rifp   ifp   0     100k
cifn   ifn   0     1p
rifn   ifn   0     100k
rtest  test  0     1k
rg0    g0    0     1k
rg1    g1    0     1k
rdet1  ibdet 0     10k
rdet2  ithr  0     10k

.options num_threads=1
.save v(x) i(vprobe)

.control
set appendwrite
ac dec 40 10k 10g
write cmfb.raw
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10k 10g
write cmfb.raw
alterparam state=0
alterparam vac=1
alterparam iac=0
reset
ac dec 40 10k 10g
write cmfb.raw
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10k 10g
write cmfb.raw
.endc

.end
