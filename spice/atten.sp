* ---------------------------------------------------------------------------
* atten.sp   loopback attenuator: pad, taps and pass switches
* ---------------------------------------------------------------------------

.subckt nip_atten vdd vss tp tn rfp rfn g0 g1 g2 loop pad

* Tap table
* Each entry is the string resistance from the pad's output to the switch of
* one code. With the switch closed the source, head, pad, string and the
* 50 ohm termination form a divider,
*   V_k = V_S x R_T / (R_S + R_H + R_BY + R_k + R_ON + R_T),   2 V_k = A / G_k,
* with V_S = 200 mV (open circuit), R_S = R_T = 50 ohm, R_H = 340 ohm,
* R_BY = 22 ohm of closed bypass and R_ON = 48 ohm. V_k is the level at each
* RF pin, which the code's gain G_k turns into A = 41 mV at the IF pins at
* tt. A was first set with the selftest bench so that the own-level strobe
* at ff_hot and the weakened strobe at ss_cold, the two ends of the
* loopback level's spread, kept about equal margins in dB (38 mV), then
* raised by 0.6 dB with the pad, which the mismatch samples at ff_hot need
* (design failures, section 4.18). The entries follow each
* code's own gain at tt, not steps of exactly 6 dB, so that the three codes
* land on one level.
.param string0 = 1412
.param string1 = 3179
.param string2 = 6392

* Resistor unit
* Head and pad are built from one res_high_po unit, 4 x 1.73 um (about
* 225 ohm), so that the pad's loss is a ratio of like resistors over the
* corners. w=4 halves the head resistance against w=2, which keeps the unit
* short.
.param unit_w = 4
.param unit_l = 1.73

* Head, 1.5 units a side
* With the tester's 50 ohm it sets the pad's source impedance (1.72 units)
* within 15% of the pad's image impedance, so the strings see nearly the
* same source in both pad states and the pad's loss differs by at most
* 0.11 dB between the codes (atten_block bench at tt, ss_cold and ff_hot,
* schematic).
xhead_p1 tp     head_p  vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}  $ one unit
xhead_p2 head_p pad_in_p vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l} $ half unit, two in parallel
xhead_p3 head_p pad_in_p vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xhead_n1 tn     head_n  vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xhead_n2 head_n pad_in_n vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xhead_n3 head_n pad_in_n vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}

* Pad, tee of 5.8 dB
* Series arms of half a unit and a shunt of 2 units a side give an image
* impedance of 1.5 units (about 340 ohm) and a loss of 6.0 dB in resistance.
* The nodes' capacitance takes 0.1 to 0.4 dB of that at 905 MHz, which
* leaves 5.6 to 6.1 dB over the corners: above the 5.1 dB that the weakened
* strobe needs at ss_cold, and below the smallest step plus the least
* own-level margin at ff_hot (5.63 + 0.93 dB), so that a code one step high
* is still caught there. With pad low the bypass shorts the series arms and
* the shunt is open.
xarm1_p1 pad_in_p  pad_mid_p vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}  $ half unit
xarm1_p2 pad_in_p  pad_mid_p vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xarm2_p1 pad_mid_p string_p  vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}  $ half unit
xarm2_p2 pad_mid_p string_p  vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xarm1_n1 pad_in_n  pad_mid_n vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xarm1_n2 pad_in_n  pad_mid_n vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xarm2_n1 pad_mid_n string_n  vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xarm2_n2 pad_mid_n string_n  vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xshunt_p1 pad_mid_p shunt_p1 vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}  $ 2 units
xshunt_p2 shunt_p1  shunt_p  vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xshunt_n1 pad_mid_n shunt_n1 vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}
xshunt_n2 shunt_n1  shunt_n  vss sky130_fd_pr__res_high_po w={unit_w} l={unit_l}

* Pad switches
* The shunt switch sits at the differential midpoint, at 0 V, so it sees
* the full gate drive. Its 24 ohm adds 2.7% to the shunt.
xshunt_switch shunt_p pad_on  shunt_n  vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9   $ 24 ohm against 900 ohm of shunt
xbypass_p     pad_in_p pad_b  string_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9   $ 24 ohm across 225, so the source differs by 22 ohm between the pad states
xbypass_n     pad_in_n pad_b  string_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9   $ as xbypass_p

* Pad drive
xpad_b_n  pad_b  pad   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives 70 fF of bypass gates in 0.4 ns
xpad_b_p  pad_b  pad   vdd vdd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38  $ drives 70 fF of bypass gates in 0.4 ns
xpad_on_n pad_on pad_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter, 20 fF of shunt gate
xpad_on_p pad_on pad_b vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum inverter, 20 fF of shunt gate

* Strings
* Segments are w=2, 200.6 ohm of head plus 162.3 ohm/um of body. The termination is
* res_high_po too, so the divider ratio holds within 2 percent over the corners.
xseg0_p string_p tap0_p vss sky130_fd_pr__res_high_po w=2 l={(string0-200.6)/162.3}          $ to the g0 tap
xseg1_p tap0_p   tap1_p vss sky130_fd_pr__res_high_po w=2 l={(string1-string0-200.6)/162.3}  $ on to the g1 tap
xseg2_p tap1_p   tap2_p vss sky130_fd_pr__res_high_po w=2 l={(string2-string1-200.6)/162.3}  $ on to the g2 tap
xseg0_n string_n tap0_n vss sky130_fd_pr__res_high_po w=2 l={(string0-200.6)/162.3}          $ to the g0 tap
xseg1_n tap0_n   tap1_n vss sky130_fd_pr__res_high_po w=2 l={(string1-string0-200.6)/162.3}  $ on to the g1 tap
xseg2_n tap1_n   tap2_n vss sky130_fd_pr__res_high_po w=2 l={(string2-string1-200.6)/162.3}  $ on to the g2 tap

* Pass switches
* The narrow drain strips face the RF pins to keep the off capacitance there low.
xpass0_p rfp select0 tap0_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ R_ON 48 ohm at VGS 1.8 V, 2% of the lowest tap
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
