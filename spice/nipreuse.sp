* ---------------------------------------------------------------------------
* nipreuse.sp   top level of the down-converter
* ---------------------------------------------------------------------------
* The blocks are separate cells, so a deck that includes this file also
* includes bias.sp, term.sp, gm.sp, core.sp, quad.sp, lobuf.sp, atten.sp and
* det.sp.

.subckt nipreuse vdd vddlo vss rfp rfn lop lon ifp ifn g0 g1 g2 test loop pad tp tn clk det

* Bias
* pgate, pcasc, ncasc and ctat are the bias's mirror gates, which only the
* I/Q pair's second channel taps; here nothing else loads them.
xbias  vdd   vss   ibn   ibcm  ibota ibdet ithr  test  pgate pcasc  ncasc   ctat  nip_bias

* Signal path
xterm  rfp   rfn   vss                                                       nip_term
xgm    vdd   vss   rfp   rfn   gnp   gnn   gpp   gpn   ifp   ifn   ibn   ibcm  ibota nip_gm
xcore  vdd   vss   gnp   gnn   gpp   gpn   lbp   lbn   ifp   ifn               nip_core
xquad  vdd   vss   ifp   ifn   g0    g1                                        nip_quad
xlobuf vddlo vss   lop   lon   lbp   lbn                                       nip_lobuf

* Loopback test path
xatten vdd   vss   tp    tn    rfp   rfn   g0    g1    g2    loop  pad       nip_atten
xdet   vdd   vss   ifp   ifn   clk   test  ibdet ithr  det                   nip_det

* Wire load estimates
cwibn  ibn   vss   30f                                                       $ bias routes across the core
cwibcm ibcm  vss   30f
cwibot ibota vss   30f

.ends nipreuse
