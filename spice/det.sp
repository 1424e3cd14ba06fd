* ---------------------------------------------------------------------------
* det.sp   IF peak detector with StrongARM decision
* ---------------------------------------------------------------------------

.subckt nip_det vdd vss ifp ifn clk test ibdet ithr det

* Bias mirror
xbias_diode   ibdet        ibdet  vss vss sky130_fd_pr__nfet_01v8 w=14   l=2         ad=4.06   as=4.06   pd=28.58 ps=28.58  $ gm/ID 16 at 10 uA (L=1 table), L=2 for tail matching
xbias_off     ibdet        test_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds the mirror off in power-down
xtail_main    tail_main    ibdet  vss vss sky130_fd_pr__nfet_01v8 w=14   l=2         ad=4.06   as=4.06   pd=28.58 ps=28.58  $ 1:1, VDSAT 0.11 V against 0.25 V of headroom
xtail_replica tail_replica ibdet  vss vss sky130_fd_pr__nfet_01v8 w=56   l=2    nf=4 ad=8.12   as=12.18  pd=57.16 ps=85.74  $ 1:4, one tail per preamp copy

* Threshold reference
* Both follower pairs below carry the same mean current, but the detector's conduct
* only near the peaks of the tone and settle lower than the replica's. xthreshold
* therefore sets 17.9 mV, 2.9 dB under the design level of 25 mV, which also covers
* the coupling divider and the preamp roll-off at 5 MHz. It was set by simulation at
* the five corners.
xthreshold   ithr          threshold_low vss     sky130_fd_pr__res_high_po w=1    l=4.33                                     $ 1.79 kohm, 17.9 mV at 10 uA
xshift       threshold_low shift         vss     sky130_fd_pr__res_high_po w=0.35 l=29.2                                     $ 30 kohm, 0.3 V under the pair sources
xshift_diode shift         shift         vss vss sky130_fd_pr__nfet_01v8   w=16   l=1     ad=4.64 as=4.64 pd=32.58 ps=32.58  $ two pair devices at their current density, tails sit at 0.25 V

* Input coupling
* The bottom plates face the IF pins, which are low impedance.
xcouple_p    gate_p ifp                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2 pF against about 0.2 pF of gate, 10 percent divider loss
xcouple_n    gate_n ifn                sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2 pF against about 0.2 pF of gate, 10 percent divider loss
xgate_bias_p gate_p threshold_low vss  sky130_fd_pr__res_high_po  w=0.35 l=150   $ 150 kohm, high-pass corner 0.5 MHz
xgate_bias_n gate_n threshold_low vss  sky130_fd_pr__res_high_po  w=0.35 l=150   $ 150 kohm, high-pass corner 0.5 MHz
cwire_p      ifp    vss           5f                                             $ estimated wire load
cwire_n      ifn    vss           5f                                             $ estimated wire load

* Preamp
xpair_p out_n gate_p tail_main vss sky130_fd_pr__nfet_01v8   w=16   l=2    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID about 19 at 4.8 uA, 32 um2 for about 0.95 mV offset
xpair_n out_p gate_n tail_main vss sky130_fd_pr__nfet_01v8   w=16   l=2    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID about 19 at 4.8 uA, 32 um2 for about 0.95 mV offset
xload_p vdd   out_p  vss           sky130_fd_pr__res_high_po w=0.35 l=140                                     $ 140 kohm, gain 11.8 (21 dB), pair saturated at 1.62 V
xload_n vdd   out_n  vss           sky130_fd_pr__res_high_po w=0.35 l=140                                     $ 140 kohm, gain 11.8 (21 dB), pair saturated at 1.62 V

* Replica preamp
xreplica_p       reference_n ithr          tail_replica vss sky130_fd_pr__nfet_01v8   w=64   l=2   nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   $ 4 preamp pairs in parallel, offset halved
xreplica_n       reference_p threshold_low tail_replica vss sky130_fd_pr__nfet_01v8   w=64   l=2   nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   $ 4 preamp pairs in parallel, offset halved
xreplica_load_p1 vdd         reference_p   vss              sky130_fd_pr__res_high_po w=0.35 l=140                                         $ copy of the preamp load
xreplica_load_p2 vdd         reference_p   vss              sky130_fd_pr__res_high_po w=0.35 l=140                                         $ copy of the preamp load
xreplica_load_p3 vdd         reference_p   vss              sky130_fd_pr__res_high_po w=0.35 l=140                                         $ copy of the preamp load
xreplica_load_p4 vdd         reference_p   vss              sky130_fd_pr__res_high_po w=0.35 l=140                                         $ copy of the preamp load
xreplica_load_n1 vdd         reference_n   vss              sky130_fd_pr__res_high_po w=0.35 l=140                                         $ copy of the preamp load
xreplica_load_n2 vdd         reference_n   vss              sky130_fd_pr__res_high_po w=0.35 l=140                                         $ copy of the preamp load
xreplica_load_n3 vdd         reference_n   vss              sky130_fd_pr__res_high_po w=0.35 l=140                                         $ copy of the preamp load
xreplica_load_n4 vdd         reference_n   vss              sky130_fd_pr__res_high_po w=0.35 l=140                                         $ copy of the preamp load

* Peak detector
xfollow_p vdd  out_p hold vss sky130_fd_pr__nfet_01v8    w=4    l=2     ad=1.16   as=1.16   pd=8.58 ps=8.58  $ gm/ID 24, 8 um2 for 1.6 mV match, 0.3 mV at the IF pins
xfollow_n vdd  out_n hold vss sky130_fd_pr__nfet_01v8    w=4    l=2     ad=1.16   as=1.16   pd=8.58 ps=8.58  $ gm/ID 24, 8 um2 for 1.6 mV match, 0.3 mV at the IF pins
xhold     hold vss            sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2                                       $ 1.5 pF, droops 0.2 V/us, 1 us to forget a tone
xdroop1   hold ibdet vss  vss sky130_fd_pr__nfet_01v8    w=0.42 l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 77 nA unit sink
xdroop2   hold ibdet vss  vss sky130_fd_pr__nfet_01v8    w=0.42 l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 77 nA unit sink
xdroop3   hold ibdet vss  vss sky130_fd_pr__nfet_01v8    w=0.42 l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 77 nA unit sink
xdroop4   hold ibdet vss  vss sky130_fd_pr__nfet_01v8    w=0.42 l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 77 nA unit sink

* Replica peak detector
xreplica_follow_p vdd       reference_p reference vss sky130_fd_pr__nfet_01v8    w=4    l=2     ad=1.16   as=1.16   pd=8.58 ps=8.58  $ copy of the follower
xreplica_follow_n vdd       reference_n reference vss sky130_fd_pr__nfet_01v8    w=4    l=2     ad=1.16   as=1.16   pd=8.58 ps=8.58  $ copy of the follower
xreference        reference vss                       sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2                                       $ 1.5 pF, equal kickback on both comparator inputs
xreplica_droop1   reference ibdet       vss       vss sky130_fd_pr__nfet_01v8    w=0.42 l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 77 nA unit sink
xreplica_droop2   reference ibdet       vss       vss sky130_fd_pr__nfet_01v8    w=0.42 l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 77 nA unit sink
xreplica_droop3   reference ibdet       vss       vss sky130_fd_pr__nfet_01v8    w=0.42 l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 77 nA unit sink
xreplica_droop4   reference ibdet       vss       vss sky130_fd_pr__nfet_01v8    w=0.42 l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 77 nA unit sink

* Ready timer
* The preamp outputs start at vdd, so both holds are pulled low until the timer runs
* out and then charge from below. The pull-down and the strobe wait for ready, and
* the pull-down is off in power-down, where the followers would draw through it.
xtimer_precharge timer        test   vdd          vdd sky130_fd_pr__pfet_01v8    w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ precharge in power-down
xtimer_sink      timer        ibdet  vss          vss sky130_fd_pr__nfet_01v8    w=1.26 l=2     ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ 0.7 uA, ready 0.7 to 1.4 us after test
xtimer           timer        vss                     sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                       $ 0.5 pF
xready_n         ready        timer  vss          vss sky130_fd_pr__nfet_01v8    w=0.42 l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L=1 limits crowbar current on the slow ramp
xready_p         ready        timer  vdd          vdd sky130_fd_pr__pfet_01v8    w=0.42 l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L=1 limits crowbar current on the slow ramp
xsettle_p1       settle_stack test_b vdd          vdd sky130_fd_pr__pfet_01v8    w=2    l=0.15  ad=0.58   as=0.58   pd=4.58 ps=4.58  $ NOR2, 2x for the stack
xsettle_p2       settle       ready  settle_stack vdd sky130_fd_pr__pfet_01v8    w=2    l=0.15  ad=0.58   as=0.58   pd=4.58 ps=4.58  $ NOR2, 2x for the stack
xsettle_n1       settle       test_b vss          vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2
xsettle_n2       settle       ready  vss          vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2
xclear_hold      hold         settle vss          vss sky130_fd_pr__nfet_01v8    w=0.42 l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, the followers deliver 10 uA against it
xclear_reference reference    settle vss          vss sky130_fd_pr__nfet_01v8    w=0.42 l=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, the followers deliver 10 uA against it

* StrongARM comparator
xarm_tail             arm_tail   strobe_b  vdd        vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ decides within 5 ns at ss_cold
xarm_in_reference     set_rail   reference arm_tail   vdd sky130_fd_pr__pfet_01v8 w=32   l=0.25  nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16  $ L=0.25 for headroom at 1.62 V, 8 um2 for offset
xarm_in_hold          clear_rail hold      arm_tail   vdd sky130_fd_pr__pfet_01v8 w=32   l=0.25  nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16  $ L=0.25 for headroom at 1.62 V, 8 um2 for offset
xarm_latch_p_set      set        clear     set_rail   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ L=0.15, regenerates with 1.62 V
xarm_latch_p_clear    clear      set       clear_rail vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ L=0.15, regenerates with 1.62 V
xarm_latch_n_set      set        clear     vss        vss sky130_fd_pr__nfet_01v8 w=2    l=0.25  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ L=0.25 for matching
xarm_latch_n_clear    clear      set       vss        vss sky130_fd_pr__nfet_01v8 w=2    l=0.25  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ L=0.25 for matching
xarm_reset_set        set        strobe_b  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch
xarm_reset_clear      clear      strobe_b  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch
xarm_reset_set_rail   set_rail   strobe_b  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch
xarm_reset_clear_rail clear_rail strobe_b  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch

* Latch
xset_b_n    set_b          set     vss            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter, equal load on both sides
xset_b_p    set_b          set     vdd            vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum inverter, equal load on both sides
xclear_b_n  clear_b        clear   vss            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter, equal load on both sides
xclear_b_p  clear_b        clear   vdd            vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum inverter, equal load on both sides
xstate_p1   state          set_b   vdd            vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND2
xstate_p2   state          state_b vdd            vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND2
xstate_n1   state          set_b   state_stack    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2, 2x for the stack
xstate_n2   state_stack    state_b vss            vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2, 2x for the stack
xstate_b_p1 state_b        clear_b vdd            vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND3, test low clears the state
xstate_b_p2 state_b        state   vdd            vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND3
xstate_b_p3 state_b        test    vdd            vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND3
xstate_b_n1 state_b        clear_b state_b_stack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3, 3x for the stack
xstate_b_n2 state_b_stack1 state   state_b_stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3, 3x for the stack
xstate_b_n3 state_b_stack2 test    vss            vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3, 3x for the stack
xdet_n      det            state_b vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ output buffer
xdet_p      det            state_b vdd            vdd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15  ad=0.696  as=0.696  pd=5.38 ps=5.38  $ output buffer

* Test and strobe gating
xtest_b_n   test_b      test        vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xtest_b_p   test_b      test        vdd        vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum inverter
xgate_p1    strobe_gate clk         vdd        vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND2
xgate_p2    strobe_gate ready       vdd        vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND2
xgate_n1    strobe_gate clk         gate_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2, 2x for the stack
xgate_n2    gate_stack  ready       vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2, 2x for the stack
xstrobe_n   strobe      strobe_gate vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xstrobe_p   strobe      strobe_gate vdd        vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum inverter
xstrobe_b_n strobe_b    strobe      vss        vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ drives the tail and four resets
xstrobe_b_p strobe_b    strobe      vdd        vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15  ad=0.87   as=0.87   pd=6.58 ps=6.58  $ drives the tail and four resets

.ends nip_det
