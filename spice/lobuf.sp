* ---------------------------------------------------------------------------
* lobuf.sp   self-biased inverter-chain LO buffer
* ---------------------------------------------------------------------------
* One buffer serves both tops: the single channel at 900 MHz into the quad's
* gates, and the I/Q pair at 1.80 GHz into the divider's clock inputs, where
* only the rising edges of lbp and lbn count and their skew sets the I/Q
* phase (architecture, section 8.1). At ss_cold (1.62 V, -40 C) the supply is
* below Vtn + |Vtp|, so the self-biased first stages sit in weak inversion
* (about 1.6 uA/um at the trip point), where a few mV of threshold mismatch
* move a stage's delay by several ps. The first two stages are therefore
* large for their area, and the first drives a smaller second for more swing.

.subckt nip_lobuf vddlo vss lop lon lbp lbn

* lbp side
* The MIM bottom plate (c1) sits on the pin, where the 50 ohm source drives its parasitic.
xcapp     biasp   lop                    sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                ; 390 fF, about eight times the first gate with its Miller share
xrfbp     biasp   onep    vss            sky130_fd_pr__res_high_po w=1 l=100                                                ; 33 kohm, self-bias time constant 15 ns
xn1p      onep    biasp   vss     vss    sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=8  ad=1.16   as=1.45   pd=10.32  ps=12.9   ; area for mismatch: skew sigma 1.0 deg at ss_cold against 2.3 deg at 4 um
xp1p      onep    biasp   vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=24   l=0.15 nf=8  ad=3.48   as=4.35   pd=21.16  ps=26.45  ; fingers as stage two so the trip points match
xn2p      twop    onep    vss     vss    sky130_fd_pr__nfet_01v8  w=4    l=0.15 nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74   ; fan-out 0.5, so stage one swings further at 1.80 GHz
xp2p      twop    onep    vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=4  ad=1.74   as=2.61   pd=13.16  ps=19.74  ; PMOS three times wider for equal edges
xn3p      threep  twop    vss     vss    sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=3  ad=0.58   as=0.58   pd=5.16   ps=5.16   ; fan-out 1.2
xp3p      threep  twop    vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=9    l=0.15 nf=3  ad=1.74   as=1.74   pd=13.16  ps=13.16  ; ratio 3 as stages one and two
xn4p      lbp     threep  vss     vss    sky130_fd_pr__nfet_01v8  w=4    l=0.15 nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74   ; 25 fF of divider clock at 1.80 GHz, or a quad's gates at 900 MHz
xp4p      lbp     threep  vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=10   l=0.15 nf=4  ad=1.45   as=2.175  pd=11.58  ps=17.16  ; ratio 2.5 centres the duty

* lbn side
xcapn     biasn   lon                    sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                ; as xcapp
xrfbn     biasn   onen    vss            sky130_fd_pr__res_high_po w=1 l=100                                                ; as xrfbp
xn1n      onen    biasn   vss     vss    sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=8  ad=1.16   as=1.45   pd=10.32  ps=12.9   ; as xn1p
xp1n      onen    biasn   vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=24   l=0.15 nf=8  ad=3.48   as=4.35   pd=21.16  ps=26.45  ; as xp1p
xn2n      twon    onen    vss     vss    sky130_fd_pr__nfet_01v8  w=4    l=0.15 nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74   ; as xn2p
xp2n      twon    onen    vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=4  ad=1.74   as=2.61   pd=13.16  ps=19.74  ; as xp2p
xn3n      threen  twon    vss     vss    sky130_fd_pr__nfet_01v8  w=3    l=0.15 nf=3  ad=0.58   as=0.58   pd=5.16   ps=5.16   ; as xn3p
xp3n      threen  twon    vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=9    l=0.15 nf=3  ad=1.74   as=1.74   pd=13.16  ps=13.16  ; as xp3p
xn4n      lbn     threen  vss     vss    sky130_fd_pr__nfet_01v8  w=4    l=0.15 nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74   ; as xn4p
xp4n      lbn     threen  vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=10   l=0.15 nf=4  ad=1.45   as=2.175  pd=11.58  ps=17.16  ; as xp4p

* antiphase hold, a seventh of stage three
* Weaker than before (a sixth), because at 1.80 GHz a stronger hold pulled
* one clock's edge towards the other's and latched the chain at a low LO.
xnholdp   threen  threep  vss     vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum width
xpholdp   threen  threep  vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1  ad=0.3654 as=0.3654 pd=3.1    ps=3.1    ; ratio as the chain
xnholdn   threep  threen  vss     vss    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; as xnholdp
xpholdn   threep  threen  vddlo   vddlo  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 nf=1  ad=0.3654 as=0.3654 pd=3.1    ps=3.1    ; as xpholdp

* wire load estimates
cwirep    lbp     vss     5f
cwiren    lbn     vss     5f
choldp    threep  vss     2f
choldn    threen  vss     2f

.ends nip_lobuf
