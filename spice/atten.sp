* ---------------------------------------------------------------------------
* atten.sp   loopback attenuator taps and pass switches
* ---------------------------------------------------------------------------

.subckt nip_atten vdd vss tp tn rfp rfn g0 g1 g2 loop

* Tap table
* Each entry is the string resistance from tp (tn) to the switch of one code.
* With the switch closed the string and the 50 ohm termination form a divider,
*   V_k = V_S x R_T / (R_S + R_k + R_ON + R_T),   2 V_k = 50 mV / G_k,
* so R_k = R_T x V_S / V_k - R_T - R_S - R_ON, with V_S = 200 mV (open
* circuit), R_S = R_T = 50 ohm and R_ON = 48 ohm. V_k is the level at each
* RF pin, and the two pins in antiphase carry 2 V_k differentially, which
* the code's nominal conversion gain G_k turns into 50 mV at the IF pins:
* 12, 18 and 24 dB give 6.3, 3.1 and 1.6 mV at each RF pin.
.param string0 = 1444
.param string1 = 3029
.param string2 = 6193

* Strings
* Segments are w=2, 200.6 ohm of head plus 162.3 ohm/um of body. The termination is
* res_high_po too, so the divider ratio holds within 2 percent over the corners.
xseg0_p tp     tap0_p vss sky130_fd_pr__res_high_po w=2 l={(string0-200.6)/162.3}          $ 1444 ohm to the g0 tap
xseg1_p tap0_p tap1_p vss sky130_fd_pr__res_high_po w=2 l={(string1-string0-200.6)/162.3}  $ 1585 ohm on to the g1 tap
xseg2_p tap1_p tap2_p vss sky130_fd_pr__res_high_po w=2 l={(string2-string1-200.6)/162.3}  $ 3164 ohm on to the g2 tap
xseg0_n tn     tap0_n vss sky130_fd_pr__res_high_po w=2 l={(string0-200.6)/162.3}          $ 1444 ohm to the g0 tap
xseg1_n tap0_n tap1_n vss sky130_fd_pr__res_high_po w=2 l={(string1-string0-200.6)/162.3}  $ 1585 ohm on to the g1 tap
xseg2_n tap1_n tap2_n vss sky130_fd_pr__res_high_po w=2 l={(string2-string1-200.6)/162.3}  $ 3164 ohm on to the g2 tap

* Pass switches
* The narrow drain strips face the RF pins to keep the off capacitance there low.
xpass0_p rfp select0 tap0_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ R_ON 48 ohm at VGS 1.8 V, 3% of the lowest tap
xpass1_p rfp select1 tap1_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ as xpass0_p
xpass2_p rfp select2 tap2_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ as xpass0_p
xpass0_n rfn select0 tap0_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ as xpass0_p
xpass1_n rfn select1 tap1_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ as xpass0_p
xpass2_n rfn select2 tap2_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ as xpass0_p
cwire_p  rfp vss     5f                                                                                     $ estimated wire load
cwire_n  rfn vss     5f                                                                                     $ estimated wire load

* Code decode, g0 over g1 over g2
xg0_b_n g0_b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xg0_b_p g0_b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum inverter
xg1_b_n g1_b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xg1_b_p g1_b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum inverter

* select0 = loop and g0
xselect0_b_p1 select0_b loop      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND2
xselect0_b_p2 select0_b g0        vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND2
xselect0_b_n1 select0_b loop      stack0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2, 2x for the stack
xselect0_b_n2 stack0_1  g0        vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2, 2x for the stack
xselect0_n    select0   select0_b vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives 40 fF of switch gates in 0.3 ns
xselect0_p    select0   select0_b vdd      vdd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38  $ drives 40 fF of switch gates in 0.3 ns

* select1 = loop and g1 and not g0
xselect1_b_p1 select1_b loop      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND3
xselect1_b_p2 select1_b g1        vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND3
xselect1_b_p3 select1_b g0_b      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND3
xselect1_b_n1 select1_b loop      stack1_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3, 3x for the stack
xselect1_b_n2 stack1_1  g1        stack1_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3, 3x for the stack
xselect1_b_n3 stack1_2  g0_b      vss      vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3, 3x for the stack
xselect1_n    select1   select1_b vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ as xselect0_n
xselect1_p    select1   select1_b vdd      vdd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38  $ as xselect0_p

* select2 = loop and g2 and not g1 and not g0
xselect2_b_p1 select2_b loop      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND4
xselect2_b_p2 select2_b g2        vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND4
xselect2_b_p3 select2_b g1_b      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND4
xselect2_b_p4 select2_b g0_b      vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND4
xselect2_b_n1 select2_b loop      stack2_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NAND4, 4x for the stack
xselect2_b_n2 stack2_1  g2        stack2_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NAND4, 4x for the stack
xselect2_b_n3 stack2_2  g1_b      stack2_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NAND4, 4x for the stack
xselect2_b_n4 stack2_3  g0_b      vss      vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NAND4, 4x for the stack
xselect2_n    select2   select2_b vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ as xselect0_n
xselect2_p    select2   select2_b vdd      vdd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38  $ as xselect0_p

.ends nip_atten
