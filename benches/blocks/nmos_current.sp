nipreuse nmos_current bench: current of the NMOS transconductors, LO running
* ---------------------------------------------------------------------------
* nmos_current.sp   NMOS transconductor current per side
* ---------------------------------------------------------------------------
* The signal path of nipreuse.sp, with the core's vss on its own net. Only
* the NMOS transconductors' sources (and the quad's bodies, off dummies and
* guard ring, which carry leakage alone) reach that net, so its current is
* the two sides' NMOS current, read through a 0 V source because the
* extracted core has no device names to probe.

.include spice/bias.sp
.include spice/term.sp
.include spice/gm.sp
.include spice/core.sp
.include spice/quad.sp
.include spice/lobuf.sp

* Blocks
xbias  vdd   0     ibn   ibcm  ibota ibdet ithr  test  pgate pcasc  ncasc   ctat  nip_bias
xterm  rfp   rfn   0     nip_term
xgm    vdd   0     rfp   rfn   gnp   gnn   gpp   gpn   ifp   ifn   ibn   ibcm  ibota nip_gm
xcore  vdd   vssn  gnp   gnn   gpp   gpn   lbp   lbn   ifp   ifn   nip_core
xquad  vdd   0     ifp   ifn   g0    g1    nip_quad
xlobuf vdd   0     lop   lon   lbp   lbn   nip_lobuf

* NMOS source current
vnmos  vssn  0     dc 0

* Wire load estimates, as in nipreuse.sp
cwibn  ibn   0     30f
cwibcm ibcm  0     30f
cwibot ibota 0     30f

* Supply, 100 ns ramp
vvdd   vdd   0     pwl(0 0 100n {vdd})

* LO, 0.3 V peak open circuit through 50 ohm per side
vlop   lo1p  0     dc 0 sin(0 0.3 900e6)
rlop   lo1p  lop   50
vlon   lo1n  0     dc 0 sin(0 -0.3 900e6)
rlon   lo1n  lon   50

* RF port, idle
rrfp   rfp   0     50
rrfn   rfn   0     50

* IF load, top code, test off
cifp   ifp   0     1p
rifp   ifp   0     100k
cifn   ifn   0     1p
rifn   ifn   0     100k
rg0    g0    0     1k
rg1    g1    0     1k
rtest  test  0     1k
rdet1  ibdet 0     10k
rdet2  ithr  0     10k

.options klu num_threads=1
.save i(vnmos) v(xcore.xp) v(xcore.xn) v(gnp) v(gnn) v(ibn)

* Window of 100 LO periods after the IF common mode has settled
.control
tran 50p 0.67u 0.5u
meas tran inmos avg i(vnmos) from=0.558u to=0.669u
meas tran vxp   avg v(xcore.xp) from=0.558u to=0.669u
meas tran vxn   avg v(xcore.xn) from=0.558u to=0.669u
meas tran vgate avg v(gnp) from=0.558u to=0.669u
meas tran vbias avg v(ibn) from=0.558u to=0.669u
let nmos_ma_per_side = inmos / 2 * 1e3
let vds_v = (vxp + vxn) / 2
let vgs_v = vgate
let replica_vds_v = vbias
print nmos_ma_per_side vds_v vgs_v replica_vds_v
.endc

.end
