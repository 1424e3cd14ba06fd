* ---------------------------------------------------------------------------
* biasq.sp   second channel's bias mirrors of the I/Q pair
* ---------------------------------------------------------------------------

.subckt nip_biasq vdd vss pgate pcasc ncasc ctat ibn_q ibcm_q ibota_q

* Mirrors of nip_bias's ibn, ibota and ibcm on that cell's gates, so both
* channels' currents come from one reference. Each device copies its
* counterpart in nip_bias, and only nipreuse_iq instantiates this cell, so
* the single channel's bias carries no Q gate load (design failures,
* section 2.11). The pair joins ibn_q to nip_bias's ibn, so both channels'
* NMOS gate-bias replicas sit on one node (design failures, section 9.3).

* ibn_q, constant-gm
xpmnq     topnq    pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=80    l=1    nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9  ; 2 I_B, as xpmn
xpcnq     ibn_q    pcasc    topnq    vdd  sky130_fd_pr__pfet_01v8  w=40    l=0.5  nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9   ; cascode, as xpcn

* ibota_q, constant-gm
xpmotaq   topotaq  pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=40    l=1    nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74  ; I_B, as xpmota
xpcotaq   ibota_q  pcasc    topotaq  vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.5  nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; cascode, as xpcota

* ibcm_q, temperature-stable
xpmcmq    sumcmq   pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  w=69.2  l=1    nf=8  ad=10.034 as=12.542 pd=71.52  ps=89.4   ; a = 1.73, as xpmcm
xnccmq    sumcmq   ncasc    sinkcmq  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; keeps the sink at 0.3 V, as xnccm
xnscmq    sinkcmq  ctat     vss      vss  sky130_fd_pr__nfet_01v8  w=16.25 l=2    nf=13 ad=2.537  as=2.537  pd=21.56  ps=21.56  ; b = 1.63, as xnscm
xpccmq    ibcm_q   pcasc    sumcmq   vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.5  nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; cascode, as xpccm

.ends nip_biasq
