* ---------------------------------------------------------------------------
* bias.sp   beta-multiplier bias with start-up
* ---------------------------------------------------------------------------

.subckt nip_bias vdd vss ibn ibcm ibota ibdet ithr test pgate pcasc ncasc ctat

* pgate, pcasc, ncasc and ctat are the mirror gates, brought out for the I/Q
* pair's second channel, whose mirrors are the cell nip_biasq. The single
* channel leaves them open, so its bias carries only its own mirrors' gate
* load: the Q mirrors on this cell slowed the bias after a fast supply ramp
* (design failures, section 2.11).

* beta multiplier, K = 4
xpm1      top1     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=40    l=1    nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74  ; gm/ID 15 at 0.25 uA/um, L=1 for gm/gds 96 and matching
xpc1      ngate    pcasc    top1     vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.5  nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; cascode, gm/ID 15 at L=0.5, gm/gds 135
xn1       ngate    ngate    vss      vss  sky130_fd_pr__nfet_01v8  w=12    l=2    nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16  ; gm/ID 15 at 0.84 uA/um, L=2 for matching
xpm2      top2     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=40    l=1    nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74  ; matches xpm1
xpc2      pgate    pcasc    top2     vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.5  nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; matches xpc1
xnc2      pgate    ncasc    foot2    vss  sky130_fd_pr__nfet_01v8  w=6     l=0.5  nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  ; gm/ID 17, holds xn2 at 0.24 V
xn2       foot2    ngate    rtop     vss  sky130_fd_pr__nfet_01v8  w=48    l=2    nf=8  ad=6.96   as=8.7    pd=50.32  ps=62.9   ; four copies of xn1
xrbeta    rtop     vss      vss           sky130_fd_pr__res_high_po w=1     l=17.1                                                         ; 5.9 kohm for 10 uA at tt

* cascode gates
xpbn      ncasc    pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=5     l=1    nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58  ; 1.5 uA, no cascode needed
xnbn      ncasc    ncasc    vss      vss  sky130_fd_pr__nfet_01v8  w=0.5   l=8    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; gm/ID 3.7, lifts ncasc 0.39 V above ngate
xpbp      pcasc    pcasc    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=2.4  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; gm/ID 5.9, leaves the mirrors 0.21 V
xnbp      pcasc    ncasc    vss      vss  sky130_fd_pr__nfet_01v8  w=0.5   l=8    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; copy of xnbn

* start-up
* The pull-up is gated by ctat, which the resistor holds at 0 V while the core is off.
xpup1     pullup   ctat     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=4    nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; starts the core within 0.1 us of a 100 ns ramp
xpup2     kick     ctat     pullup   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=4    nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; in series, so xnsense still holds kick under 30 mV
xnsense   kick     ctat     vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; drops kick once ctat passes 0.55 V
xnkick    pgate    kick     vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; pulls pgate down while kick is high

* temperature-stable reference
* A diode and a resistor share I_B, so the resistor takes a VGS/R current of negative
* tempco. Each output sums a*I_B - b*I_diode, which leaves VGS/R plus a small I_B part.
xpmk      topk     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=40    l=1    nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74  ; I_K = I_B
xpck      ctat     pcasc    topk     vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.5  nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; matches xpc1
xnctat    ctat     ctat     vss      vss  sky130_fd_pr__nfet_01v8  w=10    l=2    nf=8  ad=1.45   as=1.812  pd=12.32  ps=15.4   ; gm/ID 17 at 0.48 uA/um, L=2 for matching
xrctat    ctat     vss      vss           sky130_fd_pr__res_high_po w=1     l=380                                                          ; 124 kohm takes half of I_K

* test inverter
xptest    test_b   test     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; logic only
xntest    test_b   test     vss      vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; logic only

* ibn, constant-gm
* The core's NMOS current follows this reference: 0.79 mA per side at
* ss_cold and 1.32 mA at ff_hot (nmos_current bench). A temperature-stable
* ibn with the replica's drain compensated held it within 10% of 1.0 mA,
* but widened the gain's spread over the corners from 2.1 to 3.4 dB, which
* the self-test's window cannot take (design failures, section 1.13).
xpmn      topn     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=80    l=1    nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9  ; 2 I_B
xpcn      ibn      pcasc    topn     vdd  sky130_fd_pr__pfet_01v8  w=40    l=0.5  nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9   ; cascode, 0.13% over the load range

* ibota, constant-gm
xpmota    topota   pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=40    l=1    nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74  ; I_B
xpcota    ibota    pcasc    topota   vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.5  nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; cascode

* ibdet, constant-gm, test only
xpmdet    topdet   pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=40    l=1    nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74  ; I_B
xpswdet   swdet    test_b   topdet   vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 9 mV drop when on
xpcdet    ibdet    pcasc    swdet    vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.5  nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; cascode

* ibcm, temperature-stable
xpmcm     sumcm    pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=69.2  l=1    nf=8  ad=10.034 as=12.542 pd=71.52  ps=89.4   ; a = 1.73, set for zero drift of ibcm x R
xnccm     sumcm    ncasc    sinkcm   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; keeps the sink at 0.3 V for every vdd
xnscm     sinkcm   ctat     vss      vss  sky130_fd_pr__nfet_01v8  w=16.25 l=2    nf=13 ad=2.537  as=2.537  pd=21.56  ps=21.56  ; b = 1.63, fingers as xnctat
xpccm     ibcm     pcasc    sumcm    vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.5  nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; cascode

* ithr, temperature-stable, test only
xpmthr    sumthr   pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=69.2  l=1    nf=8  ad=10.034 as=12.542 pd=71.52  ps=89.4   ; as xpmcm
xnswthr   sumthr   test     nswthr   vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; opens the sink with test = 0
xncthr    nswthr   ncasc    sinkthr  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xnccm
xnsthr    sinkthr  ctat     vss      vss  sky130_fd_pr__nfet_01v8  w=16.25 l=2    nf=13 ad=2.537  as=2.537  pd=21.56  ps=21.56  ; as xnscm
xpswthr   pswthr   test_b   sumthr   vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 9 mV drop when on
xpcthr    ithr     pcasc    pswthr   vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.5  nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; cascode

.ends nip_bias
