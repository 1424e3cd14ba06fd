* ---------------------------------------------------------------------------
* gm.sp   RF coupling, gate bias and common-mode feedback
* ---------------------------------------------------------------------------
* The RF pins' termination is nip_term, one for every transconductor that
* shares the pins.

.subckt nip_gm vdd vss rfp rfn gnp gnn gpp gpn ifp ifn ibn ibcm ibota

* Coupling to the transconductor gates
xcnp   rfp   gnp         sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, 27x the NMOS gate (74 fF)
xcnn   rfn   gnn         sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
xcpp   rfp   gpp         sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF, 19x the PMOS gate (160 fF)
xcpn   rfn   gpn         sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF

* NMOS gate bias
* The narrow replica has a higher threshold than the core's 5.5 um fingers,
* so 1/40 of the core width carries 1/50 of its current.
xmrep  ibn   ibn   vss   vss   sky130_fd_pr__nfet_01v8 w=1.38 l=0.25
+ ad=0.42 as=0.42 pd=3.48 ps=3.48                               $ 20 uA sets 1.0 mA per side, gm/ID 10
xcnb   ibn   vss         sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, keeps each side's RF off the other
xrgnp  ibn   gnp   vss   sky130_fd_pr__res_high_po w=1 l=29.6    $ 10k, 20 ns with the coupling cap
xrgnn  ibn   gnn   vss   sky130_fd_pr__res_high_po w=1 l=29.6    $ 10k

* PMOS gate bias from the CMFB amplifier
xrgpp  cmo   gpp   vss   sky130_fd_pr__res_high_po w=1 l=8.06    $ 3k, zero near 17 MHz in the CM loop, 2% RF loss
xrgpn  cmo   gpn   vss   sky130_fd_pr__res_high_po w=1 l=8.06    $ 3k

* Common-mode sense, scaled by 8/9
* Units of 50k. cms = 8/9 x (vifp + vifn)/2 keeps the amplifier's input
* pair and tail in saturation from 1.62 V to 1.98 V.
xsp1   ifp   sp1   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7  $ 2 units per side
xsp2   sp1   cms   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xsn1   ifn   sn1   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xsn2   sn1   cms   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xsb1   cms   sb1   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7  $ 8 units to vss
xsb2   sb1   sb2   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xsb3   sb2   sb3   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xsb4   sb3   sb4   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xsb5   sb4   sb5   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xsb6   sb5   sb6   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xsb7   sb6   sb7   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xsb8   sb7   vss   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7

* Common-mode reference
* vrs = 8/9 vdd - I_CM x (R1 || R2) = 8/9 (vdd - V_DROP). With a
* temperature-stable I_CM and like resistors V_DROP holds at 0.4 V over
* temperature and resistor corner, so the switches stay saturated when hot.
xr1    vdd   vrs   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7  $ R1 = 1 unit
xr21   vrs   r21   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7  $ R2 = 8 units
xr22   r21   r22   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xr23   r22   r23   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xr24   r23   r24   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xr25   r24   r25   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xr26   r25   r26   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xr27   r26   r27   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xr28   r27   vss   vss   sky130_fd_pr__res_high_po w=0.5 l=73.7
xmcd   ibcm  ibcm  vss   vss   sky130_fd_pr__nfet_01v8 w=2.1 l=1
+ ad=0.609 as=0.609 pd=4.78 ps=4.78                             $ 10 uA from ibcm, gm/ID 10
xmcm   vrs   ibcm  vss   vss   sky130_fd_pr__nfet_01v8 w=1.68 l=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94                             $ I_CM = 8 uA, 0.356 V across R1 || R2 = 44k

* CMFB amplifier
* Current-mirror OTA with slew boost. The PMOS gates need 0.35 V at ss_cold
* and 1.03 V at ff_hot, which only a mirrored output stage reaches, and the
* 6.9 pF of gate network is the dominant pole. After power-up the IF sits at
* vdd, so the error is clamped at the 0.4 V drop and a linear stage delivers
* only Gm x 0.36 V. Two rectifiers add output current only when one side of
* the pair carries three times the other, which a settled loop never sees.
* Keep the boost below about 5x the linear output current: with the 7 ns IF
* pole in the loop a stronger boost slams through the 25 mV window of gate
* voltage in which the IF responds, and the loop limit-cycles.
xmtd   ibota      ibota      vss        vss  sky130_fd_pr__nfet_01v8 w=2.1 l=1
+ ad=0.609 as=0.609 pd=4.78 ps=4.78                             $ 10 uA from ibota, gm/ID 10
xmt    tail       ibota      vss        vss  sky130_fd_pr__nfet_01v8 w=1.68 l=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94                             $ tail 8 uA
xmo1   refload    vrs        tail       vss  sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ gm/ID 14 at 4 uA, steers the whole tail at 0.36 V
xmo2   senseload  cms        tail       vss  sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                               $ gm/ID 14 at 4 uA
xmo3   refload    refload    vdd        vdd  sky130_fd_pr__pfet_01v8 w=7.4 l=0.5
+ ad=2.146 as=2.146 pd=15.38 ps=15.38                           $ gm/ID 15 diode load
xmo4   senseload  senseload  vdd        vdd  sky130_fd_pr__pfet_01v8 w=7.4 l=0.5
+ ad=2.146 as=2.146 pd=15.38 ps=15.38                           $ gm/ID 15 diode load
xmo5   sinkgate   refload    vdd        vdd  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5
+ ad=0.914 as=0.914 pd=6.88 ps=6.88                             $ mirror of 0.425, crossing 4.8 MHz at ss_hot
xmo6   cmo        senseload  vdd        vdd  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5
+ ad=0.914 as=0.914 pd=6.88 ps=6.88                             $ mirror of 0.425, sources the output
xmo7   sinkgate   sinkgate   vss        vss  sky130_fd_pr__nfet_01v8 w=1.07 l=1
+ ad=0.31 as=0.31 pd=2.72 ps=2.72                               $ gm/ID 15 at 1.7 uA
xmo8   cmo        sinkgate   vss        vss  sky130_fd_pr__nfet_01v8 w=1.07 l=1
+ ad=0.31 as=0.31 pd=2.72 ps=2.72                               $ sinks the output

* Source boost, I_sense/2 - 1.5 I_ref when positive
xmu1   upexcess   senseload  vdd        vdd  sky130_fd_pr__pfet_01v8 w=3.7 l=0.5
+ ad=1.073 as=1.073 pd=7.98 ps=7.98                             $ half of the sense current
xmu2   upexcess   sinkgate   vss        vss  sky130_fd_pr__nfet_01v8 w=3.78 l=1
+ ad=1.096 as=1.096 pd=8.14 ps=8.14                             $ 1.5 x the reference current, in triode when idle
xmu3   upexcess   upexcess   vss        vss  sky130_fd_pr__nfet_01v8 w=1.07 l=1
+ ad=0.31 as=0.31 pd=2.72 ps=2.72                               $ takes the excess, 4 uA at most
xmu4   upgate     upexcess   vss        vss  sky130_fd_pr__nfet_01v8 w=1.07 l=1
+ ad=0.31 as=0.31 pd=2.72 ps=2.72                               $ copy of the excess
xmu5   upgate     upgate     vdd        vdd  sky130_fd_pr__pfet_01v8 w=3.7 l=0.5
+ ad=1.073 as=1.073 pd=7.98 ps=7.98                             $ gm/ID 13 at 4 uA
xmu6   cmo        upgate     vdd        vdd  sky130_fd_pr__pfet_01v8 w=14.8 l=0.5
+ ad=4.292 as=4.292 pd=30.18 ps=30.18                           $ x4, up to 16 uA into the gates

* Sink boost, I_ref/2 - 1.5 I_sense when positive
xmd1   sensecopy  senseload  vdd        vdd  sky130_fd_pr__pfet_01v8 w=3.7 l=0.5
+ ad=1.073 as=1.073 pd=7.98 ps=7.98                             $ half of the sense current
xmd2   sensecopy  sensecopy  vss        vss  sky130_fd_pr__nfet_01v8 w=1.07 l=1
+ ad=0.31 as=0.31 pd=2.72 ps=2.72                               $ gm/ID 14 at 2 uA
xmd3   downexcess refload    vdd        vdd  sky130_fd_pr__pfet_01v8 w=3.7 l=0.5
+ ad=1.073 as=1.073 pd=7.98 ps=7.98                             $ half of the reference current
xmd4   downexcess sensecopy  vss        vss  sky130_fd_pr__nfet_01v8 w=3.21 l=1
+ ad=0.931 as=0.931 pd=7 ps=7                                   $ 1.5 x the sense current, in triode when idle
xmd5   downexcess downexcess vss        vss  sky130_fd_pr__nfet_01v8 w=1.07 l=1
+ ad=0.31 as=0.31 pd=2.72 ps=2.72                               $ takes the excess, 4 uA at most
xmd6   cmo        downexcess vss        vss  sky130_fd_pr__nfet_01v8 w=3.21 l=1
+ ad=0.931 as=0.931 pd=7 ps=7                                   $ x3, up to 12 uA out of the gates

xcdom  cmo   vdd         sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, holds the gates to vdd at high frequency

* Wire load estimates
cwgnp  gnp   vss   10f
cwgnn  gnn   vss   10f
cwgpp  gpp   vss   10f
cwgpn  gpn   vss   10f

.ends nip_gm
