* ---------------------------------------------------------------------------
* nipreuse_iq.sp   top level of the I/Q down-converter pair
* ---------------------------------------------------------------------------
* The blocks are separate cells, so a deck that includes this file also
* includes bias.sp, biasq.sp, term.sp, gm.sp, core.sp, quad.sp, lobuf.sp
* and lodiv.sp.

.subckt nipreuse_iq vdd vddlo vss rfp rfn lo2p lo2n ifip ifin ifqp ifqn g0 g1 g2

* Bias, one reference for both channels
* The detector is not part of the pair, so test is held low, which switches
* ibdet and ithr off, and both are left open. The Q channel's mirrors are
* nip_biasq, on nip_bias's mirror gates. Both channels' NMOS gate biases
* are the one node ibn: the two replicas, one in each nip_gm, share the
* two mirrored currents, so a replica's threshold mismatch moves both
* gains alike. With a replica per channel it set most of the I/Q gain
* imbalance (design failures, section 9.3).
xbias  vdd   vss   ibn   ibcm  ibota ibdet ithr  vss   pgate pcasc ncasc ctat nip_bias
xbiasq vdd   vss   pgate pcasc ncasc ctat  ibn   ibcm_q ibota_q            nip_biasq

* RF termination, shared by the two transconductors
xterm  rfp   rfn   vss                                                       nip_term

* I channel
xgmi   vdd   vss   rfp   rfn   gnip  gnin  gpip  gpin  ifip  ifin  ibn   ibcm  ibota nip_gm
xcorei vdd   vss   gnip  gnin  gpip  gpin  lip   lin   ifip  ifin              nip_core
xquadi vdd   vss   ifip  ifin  g0    g1                                      nip_quad

* Q channel
xgmq   vdd   vss   rfp   rfn   gnqp  gnqn  gpqp  gpqn  ifqp  ifqn  ibn   ibcm_q ibota_q nip_gm
xcoreq vdd   vss   gnqp  gnqn  gpqp  gpqn  lqp   lqn   ifqp  ifqn              nip_core
xquadq vdd   vss   ifqp  ifqn  g0    g1                                      nip_quad

* LO path, buffer at twice the LO into the divide-by-two
xlobuf vddlo vss   lo2p  lo2n  ckp   ckn                                     nip_lobuf
xlodiv vddlo vss   ckp   ckn   lip   lin   lqp   lqn                         nip_lodiv

* g2 selects the top code, which is the quads' default, so no block of the
* pair reads it yet.

* Wire load estimates
cwibn  ibn    vss  30f                                                       $ bias routes across the core
cwibcm ibcm   vss  30f
cwibot ibota  vss  30f
cwibnq ibn    vss  30f                                                       $ ibn joins the two channels' replicas
cwibcq ibcm_q vss  30f
cwiboq ibota_q vss 30f

.ends nipreuse_iq
