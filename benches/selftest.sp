nipreuse selftest bench: loopback self-test run by the sequencer's RTL
* ---------------------------------------------------------------------------
* selftest.sp   loopback self-test under the sequencer's RTL
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/term.sp
.include spice/gm.sp
.include spice/core.sp
.include spice/quad.sp
.include spice/lobuf.sp
.include spice/atten.sp
.include spice/det.sp
.include spice/nipreuse.sp

* Conditions
* A 100 ps step limit gave the decisions of a 50 ps run at tt, with margins
* within 0.7 mV, in 80% of its CPU time. The sequence ends at 8.86 us with
* the sequencer's wait counts.
.param tone=0.2
.param v0=0 tramp=100n
.param step=100p stop=9u
.include benches/circuit.sp

* Tester tone, 905 MHz from 50 ohm per side
vtp    tp_source    0     dc 0 sin(0 {tone} 905e6)
rtp    tp_source    tp    50
vtn    tn_source    0     dc 0 sin(0 {-tone} 905e6)
rtn    tn_source    tn    50

* Tester clock and test enable
* Test enable is low from power-up, as in the field, and rises between two
* clock edges, after five rising edges.
vclock  clock_source  0   pulse(0 {vdd} 5n 1n 1n 49n 100n)
venable enable_source 0   pulse(0 {vdd} 455n 1n 1n 1 2)

* Clock and enable bridges
* Both use one threshold. With two, every edge passes through x, and 0 to x
* then x to 1 are two posedges in Verilog, so the sequencer would count each
* rising edge twice.
aclock [clock_source enable_source] [clock test_enable] one_threshold
.model one_threshold adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* User code, top
auser2 user2 logic_one
auser1 user1 logic_zero
auser0 user0 logic_zero
.model logic_one  d_pullup
.model logic_zero d_pulldown

* Sequencer
aseq   [clock test_enable user2 user1 user0 det_logic]
+      [test_logic loop_logic pad_logic strobe_logic code2 code1 code0 mask2 mask1 mask0 done] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/nip_seq.vvp"]

* Logic pins, 1 ns edges through 1 kohm
adrive [test_logic loop_logic pad_logic strobe_logic code2 code1 code0]
+      [testd loopd padd clkd g2d g1d g0d] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n
rtest  testd        test  1k
rloop  loopd        loop  1k
rpad   padd         pad   1k
rclk   clkd         clk   1k
rg2    g2d          g2    1k
rg1    g1d          g1    1k
rg0    g0d          g0    1k

* Detector return
* Between 30% and 70% of vdd the bridge gives x, which reaches the mask.
adet   [det] [det_logic] det_receiver
.model det_receiver adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd}

* Mask readout, 1 V for a one and 0.5 V for x
aread  [mask2 mask1 mask0 done] [level_mask2 level_mask1 level_mask0 level_done] readout
.model readout dac_bridge out_low=0 out_high=1 out_undef=0.5
rmask2 level_mask2  0     1meg
rmask1 level_mask1  0     1meg
rmask0 level_mask0  0     1meg
rdone  level_done   0     1meg

.options num_threads=1
.save v(vdd) v(ifp) v(ifn) v(test) v(loop) v(pad) v(clk) v(det)
+ v(xdut.xdet.ready) v(xdut.xdet.hold) v(xdut.xdet.reference)
+ v(level_mask2) v(level_mask1) v(level_mask0) v(level_done)
.tran {step} {stop}

.control
* XSPICE devices lower trtol from 7 to 1, which doubles the time points.
* xtrtol keeps the tolerance of the other full-circuit benches.
set xtrtol=7
run
write selftest.raw
let last = length(time) - 1
let supply = v(vdd)[last]
let half = supply / 2
let margin = v(xdut.xdet.hold) - v(xdut.xdet.reference)
let difference = v(ifp) - v(ifn)

* Sequence end
let level = v(level_done)[last]
if level lt 0.9
  echo ERROR selftest: done is not set by the end of the run
  quit 1
end

* Detector decision at each strobe
* The sequencer reads det on the clock edge that ends the strobe, a few ns
* before clk falls at the pin. The last edge also drops test, which clears
* det, so det is read 10 ns before clk falls.
foreach strobe 1 2 3 4 5 6 7 8 9
  let strobe_fall = -1
  meas tran strobe_fall when v(clk)=$&half fall=$strobe
  if strobe_fall lt 0
    echo ERROR selftest: strobe $strobe is missing
    quit 1
  end
  let read_time = strobe_fall - 10e-9
  let level = -1
  meas tran level find v(det) at=$&read_time
  if level lt 0 or (level gt 0.3 * supply and level lt 0.7 * supply)
    echo ERROR selftest: det is undecided at the end of strobe $strobe
    quit 1
  end
end

* Mask
let mask = 0
foreach bit 2 1 0
  let level = v(level_mask$bit)[last]
  if level gt 0.1 and level lt 0.9
    echo ERROR selftest: pass_mask bit $bit is undecided
    quit 1
  end
  let mask = 2 * mask + (level gt 0.5)
end
echo pass_mask = $&mask

* Ready at every strobe
* The detector gates clk with ready, so a strobe before ready leaves the
* cleared 'absent' and passes any absent strobe. The mask above is printed
* first, so that a short wait shows what it would have given.
foreach strobe 1 2 3 4 5 6 7 8 9
  let strobe_rise = -1
  meas tran strobe_rise when v(clk)=$&half rise=$strobe
  let level = -1
  meas tran level find v(xdut.xdet.ready) at=$&strobe_rise
  if strobe_rise lt 0 or level lt half
    echo ERROR selftest: strobe $strobe comes before the detector is ready
    quit 1
  end
end

* Ready timer
* ready can pass half the supply during the power-up ramp, before test
* rises, so its rise is taken after test's.
let test_rise = -1
let ready_rise = -1
let strobe_rise = -1
meas tran test_rise when v(test)=$&half rise=1
meas tran ready_rise when v(xdut.xdet.ready)=$&half rise=1 td=$&test_rise
meas tran strobe_rise when v(clk)=$&half rise=1
if test_rise lt 0 or ready_rise lt test_rise or strobe_rise lt 0
  echo ERROR selftest: no ready edge after test
  quit 1
end
let ready_us = (ready_rise - test_rise) * 1e6
let ready_slack_us = (strobe_rise - ready_rise) * 1e6
echo ready_us = $&ready_us
echo ready_slack_us = $&ready_slack_us

* Margins at each code
* A margin is hold less reference at a strobe, read as positive when the
* decision is the expected one. The IF is half the peak-to-peak difference
* over the 200 ns before a strobe. The margins in dB take hold less
* reference as linear in the IF amplitude between the weakened and the own
* level, which places the trip amplitude between them; they are estimates.
let least_absent_db = 1000
let least_weak_db = 1000
let least_own_db = 1000
let estimates = 0
foreach position 1 2 3
  let code = 3 - $position
  let absent = 3 * $position - 2
  let weak = 3 * $position - 1
  let own = 3 * $position

  let strobe_rise = -1
  meas tran strobe_rise when v(clk)=$&half rise=$&absent
  let window_start = strobe_rise - 200e-9
  let low = 0
  let high = 0
  meas tran high max difference from=$&window_start to=$&strobe_rise
  meas tran low min difference from=$&window_start to=$&strobe_rise
  let if_open = (high - low) / 2
  meas tran level find margin at=$&strobe_rise
  let absent_margin = -level
  let if_open_mv = if_open * 1e3
  let absent_margin_mv = absent_margin * 1e3
  echo if_open_mv_code$&code = $&if_open_mv
  echo absent_margin_mv_code$&code = $&absent_margin_mv

  meas tran strobe_rise when v(clk)=$&half rise=$&weak
  let window_start = strobe_rise - 200e-9
  meas tran high max difference from=$&window_start to=$&strobe_rise
  meas tran low min difference from=$&window_start to=$&strobe_rise
  let if_weak = (high - low) / 2
  meas tran level find margin at=$&strobe_rise
  let weak_level = level
  let if_weak_mv = if_weak * 1e3
  let weak_margin_mv = -weak_level * 1e3
  echo if_weak_mv_code$&code = $&if_weak_mv
  echo weak_margin_mv_code$&code = $&weak_margin_mv

  meas tran strobe_rise when v(clk)=$&half rise=$&own
  let window_start = strobe_rise - 200e-9
  meas tran high max difference from=$&window_start to=$&strobe_rise
  meas tran low min difference from=$&window_start to=$&strobe_rise
  let if_own = (high - low) / 2
  meas tran level find margin at=$&strobe_rise
  let own_level = level
  let if_mv = if_own * 1e3
  let own_margin_mv = own_level * 1e3
  echo if_mv_code$&code = $&if_mv
  echo own_margin_mv_code$&code = $&own_margin_mv
  if if_weak gt 0
    let pad_db = 20 * log10(if_own / if_weak)
    echo pad_db_code$&code = $&pad_db
  end

  let trip_amplitude = 0
  if own_level gt weak_level and if_own gt if_weak
    let trip_amplitude = (if_weak * own_level - if_own * weak_level) / (own_level - weak_level)
  end
  if trip_amplitude gt if_weak and if_own gt trip_amplitude and if_open gt 0
    let absent_db = 20 * log10(trip_amplitude / if_open)
    let weak_db = 20 * log10(trip_amplitude / if_weak)
    let own_db = 20 * log10(if_own / trip_amplitude)
    echo own_margin_db_code$&code = $&own_db
    echo weak_margin_db_code$&code = $&weak_db
    if absent_db lt least_absent_db
      let least_absent_db = absent_db
    end
    if weak_db lt least_weak_db
      let least_weak_db = weak_db
    end
    if own_db lt least_own_db
      let least_own_db = own_db
    end
    let estimates = estimates + 1
  else
    echo note: no trip estimate at code $&code, the trip amplitude is not between the weakened and own levels
  end

  let pad_fall = -1
  meas tran pad_fall when v(pad)=$&half fall=$position
  let attack = -1
  meas tran attack when margin=0 rise=1 td=$&pad_fall
  if attack gt pad_fall and attack lt strobe_rise
    let attack_ns = (attack - pad_fall) * 1e9
    echo attack_ns_code$&code = $&attack_ns
  end

  if code gt 0
    let loop_fall = -1
    meas tran loop_fall when v(loop)=$&half fall=$position
    let forget = -1
    meas tran forget when margin=0 fall=1 td=$&loop_fall
    if forget gt loop_fall
      let forget_ns = (forget - loop_fall) * 1e9
      echo forget_ns_code$&code = $&forget_ns
    end
  end
end

* Least margins
* They are printed only when every code gave a trip estimate.
if least_own_db lt 1000 and estimates eq 3
  echo absent_margin_db = $&least_absent_db
  echo weak_margin_db = $&least_weak_db
  echo own_margin_db = $&least_own_db
end
.endc

.end
